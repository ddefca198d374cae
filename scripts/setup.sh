#!/usr/bin/env bash
# Set-up of a fresh machine
set -euo pipefail
cd "$(dirname "$0")/.."

# install make and the Python packages
export DEBIAN_FRONTEND=noninteractive
if ! command -v make >/dev/null; then
  echo "setup: installing make"
  apt-get update -qq
  apt-get install -y -qq make
fi
echo "setup: installing the Python packages of requirements.txt"
python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# check the tools and the kit that the project uses but does not install
missing=0
for tool in ngspice klayout magic netgen signoff; do
  command -v "$tool" >/dev/null || { echo "setup: missing tool: $tool"; missing=1; }
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
  echo "setup: the IHP SG13G2 kit is not under \$PDK_ROOT"
  missing=1
fi
[ "$missing" = 0 ] || exit 1
echo "setup: done"
