#!/bin/sh
# Deliberate test bug: writes a copy of the kit's dfxtp_1 whose master transmission gate
# (X4 and X17, between the D inverter and the master node) has twice its channel length.
# The kit bins special_nfet_01v8 only from 0.15 um to 0.18 um, so X17 becomes two devices of
# the original length in series, which is the same gate length to first order.
set -eu
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
out=build/faults/dfxtp_1_long_master.spice
mkdir -p build/faults
awk '/^\.subckt sky130_fd_sc_hd__dfxtp_1 /{on=1} on{print} on&&/^\.ends/{exit}' "$kit" \
  | sed -E '/^X4 /s/l=150000u/l=300000u/' \
  | awk '$1 == "X17" { print "X17a " $2 " " $3 " x17_mid " $5 " " $6 " " $7 " " $8; print "X17b x17_mid " $3 " " $4 " " $5 " " $6 " " $7 " " $8; next } { print }' > "$out"
[ "$(grep -c '^X4 .*l=300000u' "$out")" -eq 1 ] && [ "$(grep -c '^X17[ab] ' "$out")" -eq 2 ] \
  || { echo "the master gate was not found in $out"; exit 1; }
