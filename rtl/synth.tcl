yosys -import

set liberty $::env(LIBERTY)
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

read_liberty -lib $liberty
read_slang $::env(RTL)
hierarchy -check -top loop_logic
synth -top loop_logic -flatten

dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty -dff {*}$dont_use_args
opt_clean -purge

setundef -zero
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
check -assert
stat -liberty $liberty

write_json $::env(JSON)
write_verilog -noattr $::env(GATES)
