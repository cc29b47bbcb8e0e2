// Trim constants of the RTL

#pragma once

#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace rtl_constants {

struct Trim {
  std::string file;
  int k_sixteenths = 0;
  int fixed_code = 0;
  int coarse_limit = 0;

  double k() const { return k_sixteenths / 16.0; }
  int half_code() const { return fixed_code / 2; }
};

// Look for the sequencer in every folder from start up to the root
inline std::filesystem::path find_sequencer(const std::vector<std::filesystem::path>& starts) {
  for (const std::filesystem::path& start : starts) {
    std::error_code error;
    std::filesystem::path folder = std::filesystem::absolute(start, error);
    if (error) continue;
    while (true) {
      std::filesystem::path candidate = folder / "rtl" / "hualock_sequencer.sv";
      if (std::filesystem::is_regular_file(candidate, error)) return candidate;
      if (folder == folder.parent_path()) break;
      folder = folder.parent_path();
    }
  }
  throw std::runtime_error("rtl/hualock_sequencer.sv not found above the working folder or the program");
}

// Read one integer localparam, which must be declared exactly once outside comments
inline int localparam(const std::string& source, const std::string& file, const std::string& name) {
  const std::regex pattern("localparam\\s+int\\s+" + name + "\\s*=\\s*([0-9]+)\\s*;");
  int found = 0, value = 0;
  for (auto it = std::sregex_iterator(source.begin(), source.end(), pattern); it != std::sregex_iterator(); ++it) {
    value = std::stoi((*it)[1].str());
    ++found;
  }
  if (found != 1)
    throw std::runtime_error(file + ": " + name + " declared " + std::to_string(found) +
                             " times as an integer localparam, not once");
  return value;
}

// Read the constants that the Verilated logic is built with
// The model's library is Verilated from the same rtl folder, so the source is the one in use.
inline Trim read_trim(const std::vector<std::filesystem::path>& starts) {
  std::filesystem::path path = find_sequencer(starts);
  std::ifstream input(path);
  if (!input) throw std::runtime_error(path.string() + ": cannot open");
  std::string source, line;
  while (std::getline(input, line)) source += line.substr(0, line.find("//")) + "\n";

  Trim trim;
  trim.file = path.lexically_normal().string();
  trim.k_sixteenths = localparam(source, trim.file, "TRIM_K_SIXTEENTHS");
  trim.fixed_code = localparam(source, trim.file, "TRIM_FIXED_CODE");
  trim.coarse_limit = localparam(source, trim.file, "TRIM_COARSE_LIMIT");
  if (trim.k_sixteenths <= 0 || trim.fixed_code < 2 || trim.fixed_code > 31 || trim.coarse_limit <= 0)
    throw std::runtime_error(trim.file + ": trim constants out of range");
  return trim;
}

}  // namespace rtl_constants
