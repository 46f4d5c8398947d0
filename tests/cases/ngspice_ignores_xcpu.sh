#!/bin/sh
# ============================================================================
# ngspice_ignores_xcpu.sh  Stand-in ngspice that ignores SIGXCPU and spins
# ============================================================================

trap '' XCPU
echo "spinning"
while :; do :; done
