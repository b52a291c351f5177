#!/usr/bin/env bash
# Installs the Debian packages the flow uses when they are missing, and
# fails when a tool that no package here provides is not on the PATH.
set -euo pipefail

packages=(tcllib gnuplot-nox)
missing=()
for package in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "deps: installing ${missing[*]}"
    if [ "$(id -u)" -ne 0 ]; then
        echo "deps: ${missing[*]} missing and not root" >&2
        exit 1
    fi
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends "${missing[@]}"
fi

status=0
for tool in magic netgen ngspice klayout signoff tclsh python3 patch; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "deps: $tool is not on the PATH" >&2
        status=1
    fi
done
python3 -c 'import tomllib' 2>/dev/null || { echo "deps: python3 has no tomllib (3.11 or newer needed)" >&2; status=1; }
if [ -z "${PDK_ROOT:-}" ]; then
    echo "deps: PDK_ROOT is not set (the Makefile sets it, /opt/pdk by default)" >&2
    status=1
elif [ ! -r "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
    echo "deps: no sky130A under $PDK_ROOT" >&2
    status=1
fi
exit $status
