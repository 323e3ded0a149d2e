#!/bin/bash
# Crossed corners: the short benches at each crossing, judged by signoff against the project's rows
set -u -o pipefail

signoff=${SIGNOFF:-signoff}
config=tools/crossed/crossed.toml
out=${CROSSED_OUT:-build/crossed}
crossings=${CROSSED_CORNERS:-"slow_cold fast_hot slow_bcs fast_wcs"}
benches=${CROSSED_BENCHES:-"channel rl ctle tspc slicer clocks"}
samples=${CROSSED_SAMPLES:-4}
cores=${CROSSED_CORES:-2}
mkdir -p "$out"
status=0

# one folder per crossing
# The offset bench stays out of these runs, because --samples would also draw mismatch
# samples of every other bench.
for crossing in $crossings; do
  echo "== $crossing: $benches"
  "$signoff" sim "$config" $benches --corner "$crossing" -j "$cores" --out "$out/$crossing" \
    2>&1 | tee "$out/$crossing.log" || status=1
done

# offset, a few mismatch samples at every crossing
if [ "$samples" != 0 ]; then
  echo "== offset, $samples samples at ${crossings// /, }"
  "$signoff" sim "$config" offset --corner "${crossings// /,}" --samples "$samples" -j "$cores" \
    --out "$out/offset" 2>&1 | tee "$out/offset.log" || status=1
fi

exit $status
