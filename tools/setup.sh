#!/usr/bin/env bash
set -euo pipefail

# debian packages the build and sign-off call
packages=(make patch rsync)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ "${#missing[@]}" -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# tools that come with the machine and are not packaged
for tool in cargo ngspice sta yosys signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not on PATH" >&2
        exit 1
    fi
done
if [ ! -f "${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.tech/combined/sky130.lib.spice" ]; then
    echo "setup: no sky130A model library under ${PDK_ROOT:-/opt/pdk}" >&2
    exit 1
fi
