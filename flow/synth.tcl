# Sequencer synthesis to sky130_fd_sc_hd, for the transistor-level benches
yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output $root/build/ctrl/pecsel_ctrl.v
file mkdir [file dirname $output]

read_liberty -lib $liberty
read_slang $root/rtl/pecsel_ctrl.sv --top pecsel_ctrl

# The state is one-hot already, and its encoding is the timing.
synth -top pecsel_ctrl -flatten -nofsm

# mapping
# Set and enable flops are left out, because at ss_n40C_1v60 their clock-to-Q or setup alone takes half the
# 2 ns cycle. A register that resets high becomes a reset flop with an inverter. Plain AND and OR cells are
# left out too, because their weak second stage makes one of them slower there than a NOR and an inverter.
# The ABC script maps for delay and then buffers and sizes against the constraints, which the default
# Liberty script does not.
set avoid {-dont_use *lpflow* -dont_use *probe* -dont_use *dfstp* -dont_use *dfsbp* -dont_use *dfbb*
  -dont_use *__edf* -dont_use *_0 -dont_use *__or* -dont_use *__and*}
set constraints [file join [file dirname $output] abc.constr]
set channel [open $constraints w]
puts $channel "set_driving_cell sky130_fd_sc_hd__inv_2\nset_load 0.005"
close $channel
set script "+read_constr -v $constraints;strash;dch;map -D 200;buffer -p;upsize -D 200;dnsize -D 200"
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty -constr $constraints -script $script {*}$avoid
setundef -zero

# Internal names are dropped so that no alias survives as an assign. An output port that still shares
# a net with another port gets its own buffer, because a SPICE subcircuit cannot join two of its ports
# without an element between them.
yosys rename -hide w:* x:* %d
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

check -assert
tee -o $root/build/ctrl/pecsel_ctrl.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
