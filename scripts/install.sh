#!/usr/bin/env bash
# Installs what the build and tests use; the EDA tools themselves come with the machine.
set -euo pipefail

missing=()
for tool in make ngspice iverilog vvp yosys magic signoff; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ] && [ "${missing[*]}" = make ]; then
  apt-get update -qq && apt-get install -y -qq make
elif [ ${#missing[@]} -gt 0 ]; then
  echo "missing tools: ${missing[*]}" >&2
  exit 1
fi

python_exe=${PYTHON_EXE:-/opt/eda/bin/python3}
if ! "$python_exe" -c "import klayout.db" 2>/dev/null; then
  echo "no KLayout Python module in $python_exe (set PYTHON_EXE)" >&2
  exit 1
fi

python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore -r requirements.txt
