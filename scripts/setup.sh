#!/usr/bin/env bash
# ==============================================================================
# setup.sh  Installs the packages that the build and tests use
# ==============================================================================

set -euo pipefail

# tclsh with tcltest and tcllib runs the sizing script, the fit and the tests.
if ! echo 'package require tcltest 2; exit 0' | tclsh >/dev/null 2>&1 ||
   ! command -v make >/dev/null 2>&1; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q tcl tcllib make
fi

# The EDA tools come with the machine; a missing one is an error, not a skip.
for tool in xschem ngspice verilator magic openvaf iverilog vvp openroad yosys signoff; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not installed on this machine" >&2
        exit 1
    fi
done

# xschem needs its folder in HOME, which may be empty or unset.
mkdir -p "${HOME:-/tmp}/.xschem"

# gnuplot draws the datasheet curves of make plots, which CI does not run.
if [ "${1:-}" = plots ] && ! command -v gnuplot >/dev/null 2>&1; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q gnuplot-nox
fi
