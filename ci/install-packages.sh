#!/usr/bin/env bash
# Installs the Debian packages that the build needs, where any is missing
set -euo pipefail

packages=(cmake g++ make libeigen3-dev libgtest-dev nlohmann-json3-dev libtomlplusplus-dev libcli11-dev libssl-dev gnuplot-nox ccache)
missing=()
for package in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done
[ ${#missing[@]} -eq 0 ] && exit 0

echo "installing ${missing[*]}"
sudo=""
[ "$(id -u)" -eq 0 ] || sudo="sudo"
$sudo apt-get update -qq
DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -qq "${missing[@]}"
