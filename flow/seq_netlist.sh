#!/usr/bin/env bash
set -euo pipefail

out=${1:?usage: flow/seq_netlist.sh OUT}
root=$(cd "$(dirname "$0")/.." && pwd)
stdcell=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# single-drive cells only: the weakest drivers keep the edges into the analog blocks slow
skip=""
for pattern in '*_2' '*_4' '*_8' '*_16' 'sg13g2_decap_*' 'sg13g2_fill_*' 'sg13g2_dlygate*' \
               'sg13g2_sighold' 'sg13g2_antennanp' 'sg13g2_*lgcp_1' 'sg13g2_sdf*' 'sg13g2_dl[hl]*' \
               'sg13g2_tie*'; do
    skip="$skip -dont_use $pattern"
done

# no stack taller than two: the inner nodes of a stack float while its devices are off, and a
# nor3 node reached 1.57 V when its gates switched
tall=""
for pattern in 'sg13g2_nor3*' 'sg13g2_nor4*' 'sg13g2_nand3*' 'sg13g2_nand4*' 'sg13g2_or3*' 'sg13g2_or4*' \
               'sg13g2_and3*' 'sg13g2_and4*' 'sg13g2_a2*' 'sg13g2_o21ai*' 'sg13g2_mux*' 'sg13g2_xor*' 'sg13g2_xnor*'; do
    tall="$tall -dont_use $pattern"
done
if [ "${SEQ_TALL_STACKS:-0}" != 1 ]; then
    skip="$skip$tall"
fi

# trial netlists only: SEQ_DONT_USE adds patterns, SEQ_TALL_STACKS=1 allows the tall stacks again
read -ra extra <<< "${SEQ_DONT_USE:-}"
for pattern in "${extra[@]}"; do
    skip="$skip -dont_use $pattern"
done

# state encoding is kept as written, because bias_on and run are state bits
cd "$root"
yosys -q -l "$work/yosys.log" -p "
read_liberty -lib $liberty
read_slang hdl/bh_seq.sv
hierarchy -check -top bh_seq
synth -top bh_seq -flatten -nofsm
dfflibmap -liberty $liberty $skip
abc -liberty $liberty $skip
opt_merge -share_all
opt_clean -purge
check -assert
tee -o $work/stat.txt stat -liberty $liberty
write_json $work/bh_seq.json
"

python3 flow/seq_spice.py "$work/bh_seq.json" "$stdcell/spice/sg13g2_stdcell.spice" "$out"
