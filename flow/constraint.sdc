# Sequencer at 16 MHz inside the Hogbit macro

create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads in the analog core
# The core must drive clk with a clkbuf_8. Behind a buf_1 the clock tree
# starts too late for the DAC bits to make their 3 ns.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports comp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n cal_start}]
set_load 0.01 [all_outputs]

# Comparator decision
# The latch fires on the falling edge and needs up to 15 ns, and it holds
# comp across the rising edge that registers the decision.
set_input_delay -clock clk -max 46.0 [get_ports comp]
set_input_delay -clock clk -min 31.25 [get_ports comp]

# Reset and calibration request from the chip's own logic on clk
set_input_delay -clock clk -max 31.25 [get_ports {rst_n cal_start}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n cal_start}]

# DAC bits and core controls
# They are counted from clk at the macro pin, tree included, because the DAC
# needs the rest of the half period to settle: 59.5 ns leaves 3 ns.
set dac_ports [get_ports {dac_p[*] dac_n[*] reset_top convert drive_en comp_en lift}]
set_output_delay -clock clk -max 59.5 $dac_ports
set_output_delay -clock clk -min 0.0 $dac_ports

# Result to the chip's own logic on clk
set result_ports [get_ports {data[*] valid cal_busy}]
set_output_delay -clock clk -max 31.25 $result_ports
set_output_delay -clock clk -min 0.0 $result_ports
