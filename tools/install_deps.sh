#!/usr/bin/env bash
# Installs what the benches, tools and tests use; the EDA tools come with the machine image.
set -euo pipefail

missing=()
for tool in ngspice signoff make magic openvaf; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "install_deps: not on PATH: ${missing[*]}" >&2
    exit 1
fi
if [ ! -f "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
    echo "install_deps: no SKY130 models under ${PDK_ROOT:-/opt/pdk}" >&2
    exit 1
fi

# Python packages: numpy for the measurements, pytest for the tests
if ! python3 -c "import numpy, pytest" 2>/dev/null; then
    python3 -m pip install --quiet --disable-pip-version-check numpy pytest
fi
python3 -c "import numpy, pytest"
