#!/usr/bin/env bash
# Controller bench and reset test

set -u

# Pick the test
mode="${1:-}"
case "$mode" in
    bench)
        top=ctrl_bench
        sources=(bench/ctrl_bench.sv bench/ctrl_loop.sv rtl/junwell_ctrl.sv)
        figures=(checks failures)
        ;;
    reset)
        top=ctrl_reset
        sources=(bench/ctrl_reset.sv rtl/junwell_ctrl.sv)
        figures=(unknown_outputs outputs_checked)
        ;;
    *)
        echo "ctrl_run: give bench or reset, as in bash bench/ctrl_run.sh bench" >&2
        exit 2
        ;;
esac

cd "$(dirname "$0")/.." || exit 1
run_dir=build/ctrl
mkdir -p "$run_dir" || { echo "ctrl_run: can't make $run_dir"; exit 1; }

fail() {
    echo "ctrl_run: $top failed: $1"
    exit 1
}

# Check the tools
command -v iverilog > /dev/null || fail "iverilog is not on PATH"
command -v vvp > /dev/null || fail "vvp is not on PATH"
for source in "${sources[@]}"; do
    [ -f "$source" ] || fail "missing $source"
done

# Compile
echo "ctrl_run: compiling $top"
rm -f "$run_dir/$top.vvp" "$run_dir/$top.log"
if ! iverilog -g2012 -s "$top" -o "$run_dir/$top.vvp" "${sources[@]}" > "$run_dir/$top.compile.log" 2>&1; then
    cat "$run_dir/$top.compile.log" >&2
    fail "compile error, see $run_dir/$top.compile.log"
fi

# Run, showing progress as it comes
# The bench stops itself at a limit in simulated time and then prints no figures.
echo "ctrl_run: running $top"
vvp -n "$run_dir/$top.vvp" 2> "$run_dir/$top.stderr" | tee "$run_dir/$top.log"
status=${PIPESTATUS[0]}
if [ -s "$run_dir/$top.stderr" ]; then
    cat "$run_dir/$top.stderr" >&2
fi
[ "$status" -eq 0 ] || fail "vvp exited with status $status"
grep -q "time limit" "$run_dir/$top.log" && fail "the simulated time limit was reached"

# Check the figures
for figure in "${figures[@]}"; do
    found=$(grep -c -E "^$figure = [0-9]+\$" "$run_dir/$top.log")
    [ "$found" -eq 1 ] || fail "figure $figure printed $found times, not once"
done
others=$(grep -E '^[[:space:]]*[A-Za-z_][A-Za-z0-9_.]*[[:space:]]*=[[:space:]]*[-+0-9.]' "$run_dir/$top.log" \
    | grep -c -v -E "^($(IFS='|'; echo "${figures[*]}")) = [0-9]+\$")
[ "$others" -eq 0 ] || fail "$others lines look like figures but are not the test's figures"

# A wrong reset value has no figure of its own, so it fails the run
if [ "$mode" = reset ] && grep -q "MISS" "$run_dir/$top.log"; then
    fail "an output left reset with a wrong value, see the MISS lines"
fi

echo "ctrl_run: $top finished"
exit 0
