#!/usr/bin/env bash
# Model command-line checks
set -u
model=$1
parameters=$2
work=$3
noise=$4
mkdir -p "$work"
failures=0

pass() { echo "  ok   $1"; }
fail() { echo "  FAIL $1"; failures=$((failures + 1)); }

# Expect a non-zero exit and a message holding every fragment
expect_error() {
  local what=$1; shift
  local fragments=()
  while [ "$1" != "--" ]; do fragments+=("$1"); shift; done
  shift
  local output status
  output=$("$model" "$@" 2>&1 >/dev/null); status=$?
  if [ $status -eq 0 ]; then fail "$what exits 0"; return; fi
  for fragment in "${fragments[@]}"; do
    if [[ "$output" != *"$fragment"* ]]; then fail "$what: message lacks '$fragment' ($output)"; return; fi
  done
  pass "$what exits $status ($output)"
}

echo "bad parameter files stop the model"
garbled=$work/garbled.params
sed 's/^filter_c1_f = .*/filter_c1_f = 38p/' "$parameters" > "$garbled"
line=$(grep -n '^filter_c1_f' "$garbled" | cut -d: -f1)
expect_error "garbled value" "$garbled:$line: filter_c1_f" -- --parameters "$garbled" cold-start
missing_key=$work/missing-key.params
grep -v '^osc_input_f' "$parameters" > "$missing_key"
expect_error "missing key" "$missing_key" "osc_input_f: missing" -- --parameters "$missing_key" bandwidth
expect_error "missing file" "$work/absent.params" -- --parameters "$work/absent.params" all

echo "bad command lines stop the model"
expect_error "unknown scenario" "unknown scenario" -- --parameters "$parameters" settle
expect_error "phase step without a trace file" "--trace" -- --parameters "$parameters" phase-step --gain low --ratio 9 --band 6 --code 9
expect_error "phase step with a bad gain" "--gain" -- --parameters "$parameters" phase-step --gain medium --ratio 9 --band 6 --code 9 --trace "$work/x.txt"
expect_error "no parameter file" "--parameters" -- bandwidth
expect_error "linear loop without a code" "linear needs --code" -- --parameters "$parameters" linear --ratio 9 --band 6
expect_error "linear loop with a band out of range" "--band must be 0 to 7" -- --parameters "$parameters" linear --ratio 9 --band 8 --code 9
expect_error "option on a scenario without options" "takes no option --ratio" -- --parameters "$parameters" bandwidth --ratio 9
expect_error "jitter without a noise file" "jitter needs --noise" -- --parameters "$parameters" jitter
expect_error "jitter with a missing noise file" "missing noise file $work/absent.noise" -- --parameters "$parameters" jitter --noise "$work/absent.noise"
expect_error "jitter with an unknown option" "jitter takes no option --spectrum" -- --parameters "$parameters" jitter --noise "$noise" --spectrum "$work/x.txt"
garbled_noise=$work/garbled.noise
sed 's/^\(vtune\.[a-z_]* = [^ ]*\) /\1x /' "$noise" > "$garbled_noise"
line=$(grep -n '^vtune\.' "$garbled_noise" | head -1 | cut -d: -f1)
expect_error "jitter with a garbled noise file" "$garbled_noise:$line: not a key = numbers line" -- --parameters "$parameters" jitter --noise "$garbled_noise"

echo "bandwidth prints every figure"
output=$("$model" --parameters "$parameters" bandwidth 2>/dev/null); status=$?
[ $status -eq 0 ] && pass "bandwidth exits 0" || fail "bandwidth exits $status"
for name in band_n6 band_n9 code_n6 code_n9 bw_low_n6_mhz bw_low_n9_mhz peaking_low_n6_db peaking_low_n9_db bw_high_n6_mhz \
            bw_high_n9_mhz peaking_high_n6_db peaking_high_n9_db pump_gain_near_lock_low_n6 pump_gain_near_lock_high_n9 \
            bw_low_dc_n6_mhz bw_low_dc_n9_mhz peaking_low_dc_n6_db bw_high_dc_n6_mhz bw_high_dc_n9_mhz peaking_high_dc_n9_db; do
  if grep -Eq "^$name = [-+0-9.eE]+$" <<< "$output"; then pass "$name printed"; else fail "$name missing"; fi
done
if grep -q "near_lock_n[69]_" <<< "$output"; then fail "a bandwidth under its old near-lock name is printed"
else pass "no bandwidth under an old near-lock name"; fi

echo "the rows take the small-signal gain and the dc figures the DC current"
# A gain above the DC current must widen the row over its DC figure, and one below must narrow it
for gain in low high; do
  for ratio in 6 9; do
    ratio_value=$(sed -n "s/^pump_gain_near_lock_${gain}_n${ratio} = //p" <<< "$output")
    row=$(sed -n "s/^bw_${gain}_n${ratio}_mhz = //p" <<< "$output")
    dc=$(sed -n "s/^bw_${gain}_dc_n${ratio}_mhz = //p" <<< "$output")
    if awk -v g="$ratio_value" -v row="$row" -v dc="$dc" \
         'BEGIN { exit !(g != "" && row != "" && dc != "" && (g - 1) * (row - dc) > 0 && (g > 1.05 || g < 0.95)) }'; then
      pass "$gain gain, N = $ratio: row $row MHz, DC $dc MHz at $ratio_value times the DC current"
    else
      fail "$gain gain, N = $ratio: row '$row' MHz, DC '$dc' MHz at '$ratio_value' times the DC current"
    fi
  done
done

echo "linear loop at the trimmed band and code gives the bandwidth figures"
band=$(sed -n 's/^band_n9 = //p' <<< "$output")
code=$(sed -n 's/^code_n9 = //p' <<< "$output")
linear=$("$model" --parameters "$parameters" linear --ratio 9 --band "$band" --code "$code" 2>/dev/null); status=$?
[ $status -eq 0 ] && pass "linear exits 0" || fail "linear exits $status"
for pair in vlock_n9_v:vlock_v kvco_n9_mhz_per_v:kvco_mhz_per_v bw_low_n9_mhz:bw_low_mhz peaking_low_n9_db:peaking_low_db \
            bw_high_n9_mhz:bw_high_mhz peaking_high_n9_db:peaking_high_db bw_low_dc_n9_mhz:bw_low_dc_mhz \
            peaking_low_dc_n9_db:peaking_low_dc_db bw_high_dc_n9_mhz:bw_high_dc_mhz peaking_high_dc_n9_db:peaking_high_dc_db \
            pump_gain_near_lock_low_n9:pump_gain_near_lock_low pump_gain_near_lock_high_n9:pump_gain_near_lock_high; do
  expected=$(sed -n "s/^${pair%%:*} = //p" <<< "$output")
  value=$(sed -n "s/^${pair#*:} = //p" <<< "$linear")
  if [ -n "$value" ] && [ "$value" = "$expected" ]; then pass "${pair#*:} = $value"; else fail "${pair#*:} is '$value', bandwidth gave '$expected'"; fi
done

echo "linear loop outside its band is a failed run"
message=$("$model" --parameters "$parameters" linear --ratio 9 --band 0 --code 9 2>&1 >/dev/null); status=$?
if [ $status -eq 1 ] && [[ "$message" == *"failed: band 0 cannot reach"* ]]; then pass "linear exits 1 ($message)"
else fail "linear outside band 0 exits $status ($message)"; fi

echo "jitter at the trimmed code matches the bandwidth scenario's loop on the DC current"
spectra=$work/spectra.txt
rm -f "$spectra"
jitter=$("$model" --parameters "$parameters" jitter --noise "$noise" --spectra "$spectra" 2>/dev/null); status=$?
[ $status -eq 0 ] && pass "jitter exits 0" || fail "jitter exits $status"
for pair in band_n9:band_n9 code_n9:code_n9 kvco_n9_mhz_per_v:kvco_jitter_mhz_per_v bw_low_n9_mhz:bw_jitter_mhz; do
  expected=$(sed -n "s/^${pair%%:*} = //p" <<< "$output")
  value=$(sed -n "s/^${pair#*:} = //p" <<< "$jitter")
  if [ -n "$value" ] && [ "$value" = "$expected" ]; then pass "${pair#*:} = $value"; else fail "${pair#*:} is '$value', bandwidth gave '$expected'"; fi
done
total=$(sed -n 's/^jitter_ps = //p' <<< "$jitter")
if awk -v value="$total" 'BEGIN { exit !(value ~ /^[-+0-9.eE]+$/ && value + 0 > 0) }'; then pass "jitter_ps = $total"
else fail "jitter_ps is '$total'"; fi
names=$(sed -n 's/^[a-z]*\.\([a-z0-9_]*\) = .*/\1/p' "$noise")
shares=0
for name in $names; do
  picoseconds=$(sed -n "s/^jitter_${name}_ps = //p" <<< "$jitter")
  percent=$(sed -n "s/^jitter_${name}_pct = //p" <<< "$jitter")
  if [ -n "$picoseconds" ] && [ -n "$percent" ]; then pass "jitter_${name}: $picoseconds ps, $percent%"
  else fail "jitter_${name}_ps or _pct missing"; fi
  shares=$(awk -v sum="$shares" -v value="${percent:-0}" 'BEGIN { print sum + value }')
done
awk -v sum="$shares" 'BEGIN { exit !(sum > 99.99 && sum < 100.01) }' && pass "shares add up to $shares%" || fail "shares add up to $shares%"
columns=$(( $(wc -w <<< "$names") + 2 ))
verdict=$(awk -v columns="$columns" '
  NR == 1 { if ($1 != "frequency_hz" || $NF != "total" || NF != columns) bad = 1; next }
  NF != columns { bad = 1 }
  { for (k = 1; k <= NF; ++k) if ($k !~ /^[-+0-9.eE]+$/) bad = 1; rows++ }
  END { print (bad || rows < 100 ? "bad" : "ok") " " rows }' "$spectra" 2>/dev/null)
[[ "$verdict" == ok* ]] && pass "spectra file holds ${verdict#ok } rows of $columns columns" || fail "spectra file ($verdict)"

echo "jitter after a failed cold start is a failed run"
slow=$work/slow.params
awk '/^osc_band[0-7]_hz/ { printf "%s =", $1; for (k = 3; k <= NF; ++k) printf " %g", $k * 0.5; print ""; next } { print }' \
  "$parameters" > "$slow"
printed=$("$model" --parameters "$slow" jitter --noise "$noise" 2>"$work/slow.log"); status=$?
if [ $status -eq 1 ] && grep -q "jitter not given" "$work/slow.log" && ! grep -q '^jitter' <<< "$printed"; then
  pass "jitter exits 1 without jitter figures ($(tail -1 "$work/slow.log"))"
else
  fail "jitter with a ring too slow in every band exits $status ($printed)"
fi

echo "phase step trace starts with the reference lead as late feedback"
trace=$work/step.txt
output=$("$model" --parameters "$parameters" phase-step --gain low --ratio 9 --band 6 --code 10 --step-deg 30 --trace "$trace" 2>&1); status=$?
[ $status -eq 0 ] && pass "phase-step exits 0" || fail "phase-step exits $status ($output)"
step=$(sed -n 's/^step_time_s = //p' <<< "$output")
if [ -s "$trace" ] && [ -n "$step" ]; then
  verdict=$(awk -v step="$step" '
    NF != 2 { bad = 1 }
    $1 < step - 1e-12 { before = $2 }
    $1 >= step - 1e-12 && !seen { seen = 1; first = $2 }
    END {
      if (bad || !seen) { print "unparsed"; exit }
      expected = 1 / 62.5e6 / 12
      error = first - before - expected
      if (error < 0) error = -error
      printf "%s %.4g ns\n", (error < 0.01 * expected ? "ok" : "off"), first * 1e9
    }' "$trace")
  [[ "$verdict" == ok* ]] && pass "first error after the step is +T/12 (${verdict#ok })" || fail "first error after the step ($verdict)"
else
  fail "phase step wrote no trace or no step time"
fi

echo "a file of bands 4 and 6 alone serves a phase step in band 6, and stops a cold start"
# The phase step wakes in band 4, the sequencer's band at reset, until its override reaches the feedback domain
two_bands=$work/two-bands.params
grep -v '^osc_band[0-357]_hz' "$parameters" > "$two_bands"
one_trace=$work/step-one-band.txt
output=$("$model" --parameters "$two_bands" phase-step --gain low --ratio 9 --band 6 --code 10 --step-deg 30 --trace "$one_trace" 2>&1); status=$?
if [ $status -eq 0 ] && [ -s "$one_trace" ] && cmp -s "$trace" "$one_trace"; then
  pass "phase step in band 6 on bands 4 and 6 exits 0 with the whole file's trace"
else
  fail "phase step in band 6 on bands 4 and 6 exits $status or differs from the whole file's trace ($output)"
fi
expect_error "cold start on bands 4 and 6 alone" "$two_bands: band" "was not measured" -- --parameters "$two_bands" cold-start

echo "command line: $failures failed"
[ $failures -eq 0 ]
