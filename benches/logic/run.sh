#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.." || exit 1
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" || exit 1

# compile and run one bench; its log is $out/NAME.log
sim() {
  local name=$1 status
  shift
  if ! iverilog -g2012 -Wall -o "$out/$name.vvp" "$@" > "$out/$name.build.log" 2>&1; then
    cat "$out/$name.build.log" >&2
    echo "logic: $name does not compile" >&2
    return 1
  fi
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1
  status=$?
  if [ "$status" -ne 0 ]; then
    tail -20 "$out/$name.log" >&2
    echo "logic: $name stopped with status $status" >&2
    return 1
  fi
}

# the one line 'NAME = integer' of a log
figure() {
  local log=$1 name=$2 lines
  lines=$(grep -E "^[[:space:]]*$name\b" "$log")
  if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ] || ! printf '%s\n' "$lines" | grep -qE "^$name = [0-9]+$"; then
    echo "logic: $log has no single line '$name = N'${lines:+, it has: $lines}" >&2
    return 1
  fi
  printf '%s\n' "$lines"
}

sim kv_ctrl_tb benches/logic/kv_ctrl_tb.sv rtl/kv_ctrl.sv model/kavrel_model.sv || exit 1
sim kv_ctrl_reset benches/logic/kv_ctrl_reset.sv rtl/kv_ctrl.sv || exit 1
grep -hE '^(miss|misses not printed|checked|trim_sat|verify|unknown|power-up):' "$out/kv_ctrl_tb.log" "$out/kv_ctrl_reset.log"
figure "$out/kv_ctrl_tb.log" failures || exit 1
figure "$out/kv_ctrl_reset.log" unknown_outputs || exit 1
