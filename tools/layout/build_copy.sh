#!/usr/bin/env bash
# Slicer bank GDS, and with --netlist the netlist that the benches simulate, rebuilt in a copy of
# the project. The copy's build/layout keeps the real tree's paths in its CMake cache, so the
# program is configured in a folder of its own.
set -euo pipefail

cmake -S layout -B build/layout-copy -DCMAKE_BUILD_TYPE=Release \
  -DCMAKE_PREFIX_PATH="$PWD/build/gdstk/install" >/dev/null
cmake --build build/layout-copy -j 2 >/dev/null
PDK_ROOT="${PDK_ROOT:-/opt/pdk}" build/layout-copy/slicer_bank build/layout/slicer_bank.gds

if [ "${1:-}" = "--netlist" ]; then
  signoff extract -D netlist= signoff/slicer_bank.toml slicer_bank --to build/layout/magic \
    --out build/layout/extract
  python3 tools/layout/merge_fingers.py build/layout/magic/slicer_bank.spice \
    build/layout/slicer_bank.spice --cell slicer_bank
fi
