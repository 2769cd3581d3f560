#!/usr/bin/env bash
# Installs what the benches, tools and tests use; the EDA tools come with the machine image.
# The Python packages go into a virtual environment, build/venv, which make puts first on
# PATH, so that the tests and signoff's post and command steps run there too. A distribution
# Python is externally managed (PEP 668) and refuses pip outside such an environment.
set -euo pipefail
cd "$(dirname "$0")/.."

missing=()
for tool in ngspice signoff make magic openvaf yosys iverilog vvp openroad; do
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
if [ ! -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ]; then
    echo "install_deps: no OpenROAD-flow-scripts under ${FLOW_HOME:-/opt/orfs/flow}" >&2
    exit 1
fi

venv=build/venv
python=${PYTHON:-python3}

# the venv module and ensurepip come in a separate package on Debian
if [ ! -x "$venv/bin/python3" ]; then
    if ! "$python" -c "import ensurepip, venv" 2>/dev/null; then
        version=$("$python" -c 'import sys; print(f"{sys.version_info[0]}.{sys.version_info[1]}")')
        apt-get update -qq
        apt-get install -y -qq "python$version-venv"
    fi
    # system site packages, so that a NumPy already installed is used as it is
    "$python" -m venv --system-site-packages "$venv"
fi

# numpy for the measurements, pytest for the tests
if ! "$venv/bin/python3" -c "import numpy, pytest" 2>/dev/null; then
    "$venv/bin/python3" -m pip install --quiet --disable-pip-version-check numpy pytest
fi
"$venv/bin/python3" -c "import numpy, pytest"
