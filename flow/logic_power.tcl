read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog build/synth/tidycal_logic.v
link_design tidycal_logic
create_clock -name clk -period 35.714 [get_ports clk]

# activity of 100 simulated conversions of the synthesised netlist
read_vcd -scope logic_activity/dut $::env(LOGIC_ACTIVITY_VCD)
report_activity_annotation
report_power
