// Lock timing and worst-case measurements

#include "check.hpp"
#include "hualock/model.hpp"
#include "stub_logic.hpp"

using namespace hualock;

namespace {

void expect_time(const std::vector<LockEdge>& edges, double from, double end, double expected, const std::string& what) {
  std::string why;
  std::optional<double> time = final_lock_time(edges, from, end, 2e-6, &why);
  check::that(time && std::fabs(*time - expected) < 1e-15, what + (time ? "" : " (" + why + ")"));
}

void expect_failure(const std::vector<LockEdge>& edges, double from, double end, const std::string& fragment,
                    const std::string& what) {
  std::string why;
  std::optional<double> time = final_lock_time(edges, from, end, 2e-6, &why);
  check::that(!time && why.find(fragment) != std::string::npos, what + " (" + why + ")");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    check::say("usage: test_measure PARAMETERS");
    return 2;
  }

  check::say("last rising edge of lock with 2 us held");
  expect_time({{1.0e-6, true}}, 0, 5e-6, 1.0e-6, "single rise at 1 us");
  expect_time({{0.7e-6, true}, {1.0e-6, false}, {2.0e-6, true}}, 0, 5e-6, 2.0e-6, "rise, fall and final rise at 2 us");
  expect_time({{1.0e-6, true}, {6.0e-6, false}}, 0, 5e-6, 1.0e-6, "a fall after the end of the run is ignored");
  expect_failure({{0.7e-6, true}, {1.0e-6, false}}, 0, 5e-6, "fell", "lock lost after its first rise fails (T9)");
  expect_failure({{4.0e-6, true}}, 0, 5e-6, "held only", "lock held 1 us before the end fails");
  expect_failure({}, 0, 5e-6, "never rose", "lock that never rose fails");
  expect_failure({{0.5e-6, true}}, 1e-6, 5e-6, "never rose", "lock that rose only before the start fails");

  check::say("worst of several runs, in both orders");
  auto a = worst_of({2.0, 5.0});
  auto b = worst_of({5.0, 2.0});
  check::that(a && a->value == 5.0 && a->index == 1, "5 after 2 is the worst, index 1");
  check::that(b && b->value == 5.0 && b->index == 0, "5 before 2 is the worst, index 0");
  check::that(!worst_of({1.0, std::nullopt, 3.0}), "a failed run gives no worst");
  check::that(!worst_of({std::nullopt, 1.0}), "a failed first run gives no worst");
  check::that(!worst_of({}), "no runs give no worst");

  // Lock rises at reference edge 44 (688 ns) through the cold-start scenario
  Parameters parameters = load_parameters(argv[1]);
  check::say("cold start through fixed-control logic whose lock rises at 688 ns and holds");
  ColdStartCase held = cold_start_case(parameters, [] { return std::make_unique<FixedLogic>(9, 6, 9, 0, 20, 44, 1 << 30); }, 9, 0, 6e-6);
  check::that(held.lock_time_s && std::fabs(*held.lock_time_s - 688e-9) < 1e-15,
              "lock time 688 ns" + (held.lock_time_s ? "" : " (" + held.failure + ")"));

  check::say("cold start through fixed-control logic whose lock rises at 688 ns and falls at 992 ns (T9)");
  ColdStartCase lost = cold_start_case(parameters, [] { return std::make_unique<FixedLogic>(9, 6, 9, 0, 20, 44, 63); }, 9, 0, 6e-6);
  check::that(!lost.lock_time_s, "no lock time is given");
  check::that(lost.failure.find("fell") != std::string::npos, "the failure says lock fell (" + lost.failure + ")");

  return check::finish("test_measure");
}
