#!/usr/bin/env bash
# Filament sums of the shipped coil and every test coil, with the sizes that luncoil gives them, as CSV.
# usage: verify/filament_sums.sh PYTHON LUNCOIL GDS_FOLDER DESCRIPTION...
set -euo pipefail
python=$1
luncoil=$2
gds=$3
shift 3

echo "# written by verify/filament_sums.sh: luncoil sizes and verify/neumann.py on each coil's GDS"
echo "coil,w_um,s_um,d_um,nr_r,l_total_nh,l1_nh,l2_nh,k"
for description in "$@"; do
    name=$(basename "$description" .toml)
    sizes=$("$luncoil" sizes "$description" | awk '{ printf "%s,", $3 }')
    sums=$("$python" verify/neumann.py "$gds/$name.gds" | awk '$1 != "m_nh" { printf ",%s", $3 }')
    echo "$name,${sizes%,}$sums"
done
