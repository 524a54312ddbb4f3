#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# install_deps.sh   Install the packages that ILCM4 uses
# ----------------------------------------------------------------------------
set -euo pipefail

# Debian packages
need_apt=()
for tool in make patch git; do
    command -v "$tool" >/dev/null 2>&1 || need_apt+=("$tool")
done
if ((${#need_apt[@]})); then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${need_apt[@]}"
fi

# Python packages
python3 -m pip install -q --no-cache-dir --disable-pip-version-check --root-user-action=ignore \
    -r requirements.txt

# Tools that come with the machine image
# ngspice 45 (OSDI), Verilator 5 and Icarus 13 are newer than Debian's builds, and
# OpenROAD, Yosys and the flow scripts under FLOW_HOME come as one set, so a missing
# one stops the set-up here instead of installing another version.
missing=()
for tool in ngspice verilator iverilog signoff openroad yosys; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if ((${#missing[@]})); then
    echo "install_deps: not on PATH: ${missing[*]}" >&2
    exit 1
fi
[ -f "${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" ] || {
    echo "install_deps: the ASAP7 BSIM-CMG model is missing under PDK_ROOT" >&2
    exit 1
}
[ -d "${FLOW_HOME:-/opt/orfs/flow}/platforms/asap7" ] || {
    echo "install_deps: FLOW_HOME holds no asap7 platform (OpenROAD flow scripts missing)" >&2
    exit 1
}
