#!/usr/bin/env bash
# Install what nesa builds and runs with; the machine's own ngspice 45 and signoff are checked, not installed
set -euo pipefail

packages=(cmake g++ make pkg-config rsync patch libcli11-dev libfmt-dev nlohmann-json3-dev libtomlplusplus-dev
          catch2 libssl-dev gnuplot-nox python3)

# install missing Debian packages
missing=()
for package in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q 'install ok installed' || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "deps: installing ${missing[*]}"
  sudo=""
  [ "$(id -u)" -eq 0 ] || sudo="sudo"
  $sudo apt-get update -qq
  DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -qq "${missing[@]}"
else
  echo "deps: Debian packages present"
fi

# check the machine's own tools
fail=0
if ! ngspice --version 2>/dev/null | grep -q 'ngspice-45'; then
  echo "deps: ngspice 45 is not the ngspice on PATH" >&2
  fail=1
fi
if [ ! -e /usr/local/lib/libngspice.so ] || [ ! -e /usr/local/include/ngspice/sharedspice.h ]; then
  echo "deps: the machine's libngspice 45 (/usr/local/lib/libngspice.so) is missing" >&2
  fail=1
fi
for tool in signoff sta yosys; do
  command -v "$tool" >/dev/null || { echo "deps: $tool is not on PATH" >&2; fail=1; }
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/sky130A" ]; then
  echo "deps: no sky130A under ${PDK_ROOT:-/opt/pdk}" >&2
  fail=1
fi
[ "$fail" -eq 0 ] || exit 1
echo "deps: ngspice 45, libngspice, signoff, sta, yosys and sky130A found"
