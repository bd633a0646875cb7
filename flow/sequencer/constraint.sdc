# hulmod_seq: divide-by-four sequencer of the modulator, on the master clock CLK.
# Times in ns. In the modulator's frame CLK rises at 6.25 ns and falls at 18.75 ns of each 25 ns
# cycle, PH1F is high from 0.5 to 11.9 ns, PH2F from 13 to 24.4 ns, and PH1S is PH1F of every
# fourth cycle. Every delay below counts from the CLK rise. Port budgets count from the registers'
# mean clock arrival (signoff help timing); once the tree is built (::clock_tree_built) that adds
# a reference pin, and the limits on outputs and the hold side of PH1S keep room for the tree's
# latency, which the reference pin leaves out.

source /opt/signoff/sdc.tcl

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
# master clock jitter and skew beyond the derate
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every input, the clock too, from a kit buffer of the analog part
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# each output drives a kit inverter or buffer (about 5 fF) over up to 100 um of wire
set_load 0.02 [all_outputs]

set outside [at_mean_arrival clk]
set therm [get_ports {therm[*]}]
set sel [get_ports {sel[*]}]
set code_frame [get_ports {code[*] frame}]

# therm: the comparators' SR latches settle within a few ns of the CLK rise; 4 ns leaves a slow slice room
set_input_delay {*}$outside -max 4.0 $therm
# therm: a latch changes no earlier than the fastest StrongARM decision after the CLK rise
set_input_delay {*}$outside -min 0.2 $therm

# ph1s: rises 5.75 ns before the CLK rise that samples it (19.25 ns after the one before), plus its 0.1 ns edge
set_input_delay {*}$outside -max 19.5 [get_ports ph1s]
# ph1s: falls 5.65 ns after the CLK rise that samples it; 0.65 ns kept for the tree's latency
set_input_delay {*}$outside -min 5.0 [get_ports ph1s]

# rst_n: asynchronous; only its release is timed, as a bound to the synchroniser's two stages
set_input_delay -clock clk 0.0 [get_ports rst_n]
# rst_n: the release reaches both synchroniser stages within half a period; the second stage resolves the first
set_max_delay -ignore_clock_latency 12.5 -from [get_ports rst_n]
# rst_n: no removal check, since the release may fall anywhere in the cycle and the synchroniser absorbs it
set_false_path -hold -from [get_ports rst_n]

# sel: settled before PH2F rises 6.75 ns after the CLK rise, less 0.5 ns for the drivers' two inverters and RELk gate and 0.5 ns for the tree's latency
set_output_delay {*}$outside -max [expr {$clk_period - 6.75 + 1.0}] $sel
# sel: held to the CLK rise itself; the old selection's last use, the PH2FD fall, is 6.25 ns before it
set_output_delay {*}$outside -min 0.0 $sel

# chop: settled before the same PH2F rise, less 1.0 ns for the drivers' four-inverter delay line and and2/or2 gates and 0.5 ns for the tree's latency
set_output_delay {*}$outside -max [expr {$clk_period - 6.75 + 1.5}] [get_ports chop]
# chop: held to the CLK rise itself, like SEL, with which it changes
set_output_delay {*}$outside -min 0.0 [get_ports chop]

# code, frame: launched on the CLK fall and read at the next CLK rise; 2 ns for the kit buffers, the reader's setup and the tree's latency
set_output_delay {*}$outside -max 2.0 $code_frame
# code, frame: the reader holds its input 0.5 ns past the CLK rise
set_output_delay {*}$outside -min -0.5 $code_frame
