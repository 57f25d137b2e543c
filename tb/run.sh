#!/bin/sh
# tb/run.sh: compile and run one of the calibration logic's Icarus benches, from the project root.
#   sh tb/run.sh sar_tb      self-checking bench around the amplifier model, prints failures = N
#   sh tb/run.sh sar_reset   reset test, prints unknown_outputs = N
# The sign-off benches `sar_tb` and `sar_reset` (signoff/pegged_ota.toml) run it. It compiles with
# iverilog -g2012 into $SIGNOFF_DIR (else build/tb/), runs vvp there and writes its whole output to
# NAME.log beside the image; stdout gets the failing checks' lines and the figure line. It exits
# non-zero when compiling or running fails, or when the figure line is missing, repeated or not a
# count: a bench that can't run fails and never prints a zero. A count above zero is printed and
# the exit is 0: the sign-off row judges the figure.

name=${1:-}
case "$name" in
    sar_tb)
        figure=failures
        # the model's files by name: other benches live in model/ too
        sources="tb/sar_tb.sv model/pegged_ota_model.sv model/sa_latch_model.sv rtl/trim_sar.sv" ;;
    sar_reset)
        figure=unknown_outputs
        sources="tb/sar_reset.sv rtl/trim_sar.sv" ;;
    *)
        echo "usage: sh tb/run.sh sar_tb|sar_reset" >&2
        exit 2 ;;
esac

dir=${SIGNOFF_DIR:-build/tb}
mkdir -p "$dir" || exit 1
image="$dir/$name.vvp"
log="$dir/$name.log"
rm -f "$image" "$log"

for f in $sources; do
    [ -f "$f" ] || { echo "$name: $f is missing" >&2; exit 1; }
done

if ! iverilog -g2012 -o "$image" $sources > "$dir/$name.compile.log" 2>&1; then
    echo "$name: iverilog failed; see $dir/$name.compile.log" >&2
    tail -n 20 "$dir/$name.compile.log" >&2
    exit 1
fi

vvp -n "$image" > "$log" 2>&1
rc=$?
if [ "$rc" -ne 0 ]; then
    echo "$name: vvp exited with $rc; see $log" >&2
    tail -n 20 "$log" >&2
    exit 1
fi

count=$(grep -c "^$figure = " "$log")
if [ "$count" -ne 1 ]; then
    echo "$name: $count lines '$figure = ...' in $log, not one; see $log" >&2
    tail -n 20 "$log" >&2
    exit 1
fi
line=$(grep "^$figure = " "$log")
if ! printf '%s\n' "$line" | grep -Eq "^$figure = [0-9]+\$"; then
    echo "$name: the figure line is not a count: $line" >&2
    exit 1
fi

grep -E '^(FAIL|UNKNOWN) ' "$log"
grep -E "^$name: " "$log"
printf '%s\n' "$line"
exit 0
