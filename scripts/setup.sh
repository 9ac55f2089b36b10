#!/usr/bin/env bash
# Package set-up
set -euo pipefail

# Install the Debian packages
echo "setup: Debian packages"
if [ "$(id -u)" = 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch >/dev/null
else
    echo "setup: not root, so the Debian packages make and patch must already be installed"
fi

# Install the Python packages
echo "setup: Python packages"
python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Check the machine's own tools
# ngspice 45, Icarus Verilog, KLayout, OpenROAD with its flow, Yosys and signoff come with the machine image, not from a registry.
status=0
for tool in ngspice iverilog vvp klayout openroad yosys sta signoff; do
    if command -v "$tool" >/dev/null; then
        echo "setup: $tool at $(command -v "$tool")"
    else
        echo "setup: $tool is missing from PATH" >&2
        status=1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "setup: PDK_ROOT does not hold ihp-sg13g2" >&2
    status=1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -d "$FLOW_HOME/platforms/ihp-sg13g2" ]; then
    echo "setup: FLOW_HOME does not hold the OpenROAD flow's ihp-sg13g2 platform" >&2
    status=1
fi
exit $status
