# ==============================================================================
# gates.tcl   synthesis of the phase logic to kit cells
# ==============================================================================
yosys -import

set liberty  $::env(LIBERTY)
set sources  $::env(RTL)
set netlist  $::env(NETLIST)
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}

set dont_use_args {}
foreach cell $dont_use {
  lappend dont_use_args -dont_use $cell
}

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------
# The clock gate is instantiated by name, so the cells come in as blackboxes
# first. The dont_use list only keeps the mapper from choosing them.
read_liberty -lib $liberty
read_slang --top phase_logic {*}$sources
hierarchy -check -top phase_logic

# ------------------------------------------------------------------------------
# Map
# ------------------------------------------------------------------------------
synth -top phase_logic -flatten
dfflibmap -liberty $liberty {*}$dont_use_args
opt
setundef -zero
abc -liberty $liberty {*}$dont_use_args
splitnets
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------
check -assert -mapped
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
