yosys -import

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/rtl

# kit cells placed by hand stay black boxes
read_liberty -lib $liberty
read_slang rtl/flip_sequencer.sv

synth -top flip_sequencer -flatten

# the low-power latches have no place in this block
dfflibmap -dont_use *lpflow* -liberty $liberty
abc -dont_use *lpflow* -liberty $liberty
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr build/rtl/flip_sequencer.v
