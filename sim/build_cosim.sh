#!/bin/sh
# Build the loop logic for d_cosim
#
# Usage: sim/build_cosim.sh [OUTPUT_DIR]    (default build/sim)
# Makes OUTPUT_DIR/loop_cosim.so for `.model ... d_cosim simulation=...`.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/sim}
case $out in /*) ;; *) out=$(pwd)/$out ;; esac
ngspice_bin=$(command -v ngspice)
shim_src=${NGSPICE_SHIM_DIR:-$(dirname "$ngspice_bin")/../share/ngspice/scripts/src}

# Patch a private copy of the vlnggen shim
# The stock shim shifts an int, so bits 32 and up of a vector alias bits 0 and
# up, and it frees the Verilated context on return from setup, so $fopen
# crashes. The output vector is 37 bits and the trace needs $fopen.
echo "build_cosim: patching the shim from $shim_src"
mkdir -p "$out/shim"
sed -e 's/(1 << /(1ULL << /g' \
    -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
    "$shim_src/verilator_shim.cpp" > "$out/shim/verilator_shim.cpp"
if grep -q '(1 << \|unique_ptr<VerilatedContext>\|contextp.get()' "$out/shim/verilator_shim.cpp"; then
    echo "build_cosim: error: the shim no longer matches its patch" >&2
    exit 1
fi
cp "$shim_src/verilator_main.cpp" "$out/shim/"
ln -sfn "$(cd "$shim_src/ngspice" && pwd)" "$out/shim/ngspice"

# Point vlnggen at the patched shim
# setcs keeps the path's case, which set would lower, so that a build folder
# with capitals still finds the patched shim.
printf 'setcs sourcepath = ( %s/shim $sourcepath )\nset num_threads=1\n' "$out" > "$out/.spiceinit"

# Verilate and link
# vlnggen names its output after the first .v file. With .sv sources alone
# the name is empty, so the library comes out as ".so" in "_obj_dir".
echo "build_cosim: building $out/loop_cosim.so"
cd "$out"
rm -rf _obj_dir .so loop_cosim.so
ngspice vlnggen -- --build-jobs 1 -Wno-fatal --x-initial-edge --top-module loop_cosim \
    -y "$root/rtl" +libext+.sv "$root/sim/loop_cosim.sv" > vlnggen.log 2>&1 || true
if [ ! -f .so ]; then
    tail -n 30 vlnggen.log >&2
    echo "build_cosim: error: vlnggen made no library, see $out/vlnggen.log" >&2
    exit 1
fi
if ! grep -q "$out/shim/verilator_shim.cpp" vlnggen.log; then
    echo "build_cosim: error: vlnggen did not compile the patched shim, see $out/vlnggen.log" >&2
    exit 1
fi
mv .so loop_cosim.so
echo "build_cosim: done"
