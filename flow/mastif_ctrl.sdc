current_design mastif_ctrl

set period 1000.0
set io_delay [expr {0.2 * $period}]

# clocks
create_clock -name clk -period $period [get_ports clk]

# gck leaves for the analog phase generator, and p1 comes back from it 42 to 84 ns later. That
# loop is outside the timer's view, so p1 is a clock of its own at its port and gck, a clock
# output, has no output delay.
create_clock -name p1 -period $period [get_ports p1]

# inputs
# en is asynchronous to clk. It enters the clock gate's latch, the reset synchroniser and the
# bias_en buffer, none of which needs it timed against a clock.
set_false_path -from [get_ports en]
set_input_delay $io_delay -clock p1 [get_ports {bias_ok cmp}]

# outputs
set_output_delay $io_delay -clock p1 [get_ports {int_rst bs sel[*] swap vsel[*] count[*] ready}]
