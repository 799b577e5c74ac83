#!/bin/sh
# Debian packages that the build, the tests and the datasheet plot use, and
# the Python packages of the model's spectra.
set -e
packages="make tcl gnuplot-nox"
missing=""
for package in $packages; do
  dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq --no-install-recommends $missing >/dev/null
fi
python3 -c "import numpy, scipy" 2>/dev/null || python3 -m pip install --quiet numpy scipy
