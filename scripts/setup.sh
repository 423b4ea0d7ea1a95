#!/usr/bin/env bash
# Install what udamp uses on a fresh machine of this kind (Debian 13, root): the Debian packages
# (apt-get update first), the EDA tools where the image lacks them, and the Python package with its
# test tools in .venv. Safe to run again.
set -euo pipefail
cd "$(dirname "$0")/.."
export DEBIAN_FRONTEND=noninteractive

# util-linux: prlimit bounds each ngspice run; patch: the planted faults; python3-tk: cace (a test
# tool) imports matplotlib's Tk backend, and Debian's python3 comes without tkinter; e2fsprogs:
# chattr makes the tests' HOME immutable (root writes into a folder of mode 555)
apt_pkgs=(make python3-venv util-linux patch python3-tk e2fsprogs)
# ngspice, KLayout, Magic, Netgen and xschem come with this machine kind in /usr/local/bin; Debian's builds
# stand in where one is missing (the kit needs ngspice with OSDI, 39 or newer).
for tool in ngspice klayout magic netgen xschem; do
  command -v "$tool" >/dev/null || apt_pkgs+=("$tool")
done
apt-get update -qq
apt-get install -y -qq "${apt_pkgs[@]}" >/dev/null

test -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "setup: IHP SG13G2 kit not found under ${PDK_ROOT:-/opt/pdk}" >&2; exit 2; }

python3 -m venv .venv
.venv/bin/pip install -q --no-cache-dir --upgrade pip
.venv/bin/pip install -q --no-cache-dir -e '.[test]'
echo "setup: done ($(.venv/bin/udamp --help >/dev/null && echo udamp ok))"
