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
