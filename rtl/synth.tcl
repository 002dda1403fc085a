# Synthesis of the sequencer to sg13g2_stdcell
# Run from the repository root: yosys -c rtl/synth.tcl
yosys -import

set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/rtl
file mkdir $out

# Cells kept out of the mapping
# The delay cells belong to the non-overlap generator alone, and the rest are
# the platform's dont-use list.
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2
    sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_sdfbbp_1}
set dont_use_args {}
foreach cell $dont_use { lappend dont_use_args -dont_use $cell }

# The hierarchy stays, so the core that the channel decks co-simulate is the
# same netlist as the core inside the whole sequencer.
read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer --keep-hierarchy
hierarchy -check -top sequencer

# slang names each kept module after its instance; the netlists use the RTL's names
foreach module {sequencer_core phase_driver} instance {core driver} {
    yosys rename "$module\$sequencer.$instance" $module
    chtype -map "$module\$sequencer.$instance" $module sequencer
}

synth -top sequencer
dfflibmap -liberty $liberty {*}$dont_use_args
opt
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert -noinit
tee -o $out/sequencer_stat.txt stat -liberty $liberty

write_verilog -noattr -noexpr $out/sequencer_synth.v
write_json $out/sequencer_synth.json
