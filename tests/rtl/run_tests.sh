#!/bin/sh
# Logic testbenches in Icarus; each prints "NAME: N passed, N failed"
build=${1:?build folder}
table=$build/pi_lines.hex
passed=0
failed=0

run() {
    name=$1
    shift
    echo "== $name"
    if ! iverilog -g2012 -I rtl -o "$build/$name.vvp" "$@" || ! vvp -n "$build/$name.vvp" +table="$table" > "$build/$name.log"; then
        echo "FAIL $name did not build or run"
        failed=$((failed + 1))
        return
    fi
    grep '^FAIL' "$build/$name.log"
    line=$(grep "^$name: [0-9]* passed, [0-9]* failed\$" "$build/$name.log")
    if [ -z "$line" ]; then
        echo "FAIL $name printed no result"
        failed=$((failed + 1))
        return
    fi
    echo "$line"
    set -- $line
    passed=$((passed + $2))
    failed=$((failed + $4))
}

run pi_decoder tests/rtl/pi_decoder_tb.sv rtl/snelim_pi_decoder.sv
run prbs_checker tests/rtl/prbs_checker_tb.sv rtl/snelim_prbs_checker.sv
run phase_detector tests/rtl/phase_detector_tb.sv rtl/snelim_phase_detector.sv rtl/snelim_loop_filter.sv
run bring_up tests/rtl/bring_up_tb.sv rtl/*.sv

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
