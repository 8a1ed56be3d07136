#!/bin/sh
# Run the closed loop on behavioural blocks
#
# Usage: sim/run_loop.sh CORNER RUN_DIR [NAME=VALUE ...]
#   CORNER   tt, ss_hot or ff_cold
#   RUN_DIR  folder for the deck, the presets, the trace and the log
#   NAME=VALUE overrides a .param of benches/loop_behavioural.sp
# Needs build/behavioural/dco_va.osdi, dtc_va.osdi and build/sim/loop_cosim.so
# (sim/behavioural.mk builds them).
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
corner=$1
run=$2
shift 2
bench=$root/benches/loop_behavioural.sp

# Corner settings
# t_fref puts the reference 20 ps ahead of the lock point, from short open-loop
# runs, because the FREF driver's delay moves with the corner.
case $corner in
    tt)      mos=mos_tt; res=res_typ; cap=cap_typ; vdd=1.2;  temp=25;  t_fref=1.017n ;;
    ss_hot)  mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.14; temp=85;  t_fref=0.9844n ;;
    ff_cold) mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=1.26; temp=-40; t_fref=1.0395n ;;
    *) echo "run_loop: error: unknown corner $corner" >&2; exit 1 ;;
esac
for file in "$root/build/behavioural/dco_va.osdi" "$root/build/behavioural/dtc_va.osdi" \
            "$root/build/sim/loop_cosim.so"; do
    if [ ! -f "$file" ]; then
        echo "run_loop: error: $file is missing, build it first" >&2
        exit 1
    fi
done

# Set up the run folder
mkdir -p "$run"
run=$(cd "$run" && pwd)
ln -sfn "$root/build/sim/loop_cosim.so" "$run/loop_cosim.so"
rm -f "$run/loop_trace.txt" "$run/loop_presets.txt" "$run/loop_cpu.txt"
{
    cat "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    echo "osdi '$root/build/behavioural/dco_va.osdi'"
    echo "osdi '$root/build/behavioural/dtc_va.osdi'"
    echo "set num_threads=1"
} > "$run/.spiceinit"

# Write the deck: title, corner, stand-ins, then the bench
# Overrides replace the bench's own .param lines.
deck=$run/loop_behavioural.cir
{
    head -n 1 "$bench"
    echo ".lib cornerMOSlv.lib $mos"
    echo ".lib cornerRES.lib $res"
    echo ".lib cornerCAP.lib $cap"
    echo ".param vdd=$vdd"
    echo ".temp $temp"
    echo ".include $root/behavioural/standins.spice"
    echo ".include $root/behavioural/phase_detector.spice"
    echo ".include $root/sim/loop_logic.spice"
    tail -n +2 "$bench"
} > "$deck"
for setting in "t_fref=$t_fref" "$@"; do
    name=${setting%%=*}
    value=${setting#*=}
    if ! grep -q "^\.param $name = " "$deck"; then
        echo "run_loop: error: the bench has no .param $name" >&2
        exit 1
    fi
    sed -i "s|^\.param $name = .*|.param $name = $value|" "$deck"
done

# Run
echo "run_loop: $corner in $run $*"
cd "$run"
PDK=ihp-sg13g2 ngspice -b loop_behavioural.cir > loop_behavioural.log 2>&1 || status=$?
grep -E '^[a-z_0-9]+ = |^error|^presets' loop_behavioural.log || true
if [ "${status:-0}" -ne 0 ] || grep -q '^error' loop_behavioural.log; then
    echo "run_loop: error: the run failed, see $run/loop_behavioural.log" >&2
    exit 1
fi
