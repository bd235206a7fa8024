# ldo_ctrl to sky130_fd_sc_hd cells, mapped against the slowest library
yosys -import

set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $cells/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
set out build/synth

# Low-power, probe, delay and tristate cells are kept out of the netlist
set dont_use {}
foreach pattern {*lpflow* *probe* *dly* *einv* *ebuf* *macro*} {
    lappend dont_use -dont_use sky130_fd_sc_hd__$pattern
}

# Elaborate
read_liberty -lib $liberty
read_slang rtl/ldo_ctrl.sv --top ldo_ctrl
hierarchy -check -top ldo_ctrl
synth -top ldo_ctrl -flatten

# Map
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean

# Constants and output drive
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
iopadmap -bits -outpad sky130_fd_sc_hd__buf_8 A:X
opt_clean -purge
yosys rename -enumerate t:*

# Write
check -assert
tee -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/ldo_ctrl.v
write_json $out/ldo_ctrl.json
