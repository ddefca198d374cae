#!/usr/bin/env bash
# Chain with scaled LO filter capacitors
set -euo pipefail
cd "$(dirname "$0")/.."
scale=${1:-0.8}
copy=build/lo_cap_scaled
limit=60

# copy the project and shrink the LO polyphase stage capacitors
echo "lo_cap_scaled: LO polyphase capacitors x $scale in $copy"
rm -rf "$copy"
mkdir -p "$copy"
cp -r cells benches filigree signoff "$copy"/
side=$(python3 -c "import math; print(math.sqrt($scale))")
python3 - "$copy/cells/lo_ppf.spice" "$side" <<'PY'
import re, sys
path, side = sys.argv[1], float(sys.argv[2])
text = open(path).read()

# scale the stage capacitors only, not the input coupling
def scaled(match):
    width = float(match.group(2)) * side
    return f"{match.group(1)}w={width:.3f}u l={width:.3f}u"
text, count = re.subn(r"^(XC[12][a-d] \S+ \S+ cap_cmim )w=([\d.]+)u l=[\d.]+u", scaled, text, flags=re.M)
if count != 8:
    sys.exit(f"lo_cap_scaled: expected 8 stage capacitors, found {count}")
open(path, "w").write(text)
PY

# run the chain at typical
cd "$copy"
signoff sim signoff/downconverter.toml chain --corner typical --samples 0 | tee chain.log
worst=$(sed -n 's/.*irr_min_db=\([-0-9.]*\).*/\1/p' chain.log | head -1)
[ -n "$worst" ] || { echo "lo_cap_scaled: FAIL, no irr_min_db in the run"; exit 1; }
if python3 -c "import sys; sys.exit(0 if $worst > $limit else 1)"; then
  echo "lo_cap_scaled: PASS, irr_min_db $worst dB above $limit dB"
else
  echo "lo_cap_scaled: FAIL, irr_min_db $worst dB not above $limit dB"
  exit 1
fi
