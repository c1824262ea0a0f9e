#!/usr/bin/env bash
# Remakes each case of the configuration from ifcard.toml, with one line changed.
set -euo pipefail
cd "$(dirname "$0")/../../.."
note="# case made by tests/cases/run/remake.sh"
out=tests/cases/run

sed "s|^evaluations_per_unknown = 25 .*|evaluations_per_unknown = 1   $note|" ifcard.toml > $out/evaluations.toml
sed "s|^flavour = \"nfet_01v8_lvt\"|flavour = \"nfet_01v8_hvt\"   $note|" ifcard.toml > $out/flavour.toml
awk -v note="$note" '/^flavour = "nfet_01v8_lvt"/ { lvt = 1 }
    lvt && /^fitted = / { print "fitted = [[0.42, 0.15], [2000, 0.15]]   " note; lvt = 0; next }
    { print }' ifcard.toml > $out/size.toml
# the sample takes one corner of every cell, so this case changes two lines
sed -e "s|^cells = \[\"sky130.*|cells = [\"sky130_fd_sc_hd__dfrtp_1\", \"sky130_fd_sc_hd__dfxtp_1\", \"sky130_fd_sc_hd__dfrbp_2\"]   $note|" \
    -e "s|^sample = \[\(.*\)\]$|sample = [\1, { cell = \"sky130_fd_sc_hd__dfxtp_1\", corner = \"tt_025C_1v80\" }]   $note|" ifcard.toml > $out/second_cell.toml
sed "s|^extract = .*|extract = [\"sh\", \"-c\", \"echo partial > \$1/\$2.spice; echo the kit tech is not under PDK_ROOT; echo extraction stopped >\&2; exit 3\", \"sh\", \"{to}\", \"{cell}\"]   $note|" ifcard.toml > $out/extract.toml
