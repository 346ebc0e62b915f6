* conversion controller through d_cosim, clocked by clkd
abridge_in [clkd rst_n bit] [clkd_logic rst_n_logic bit_logic] logic_in
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
acontroller [clkd_logic rst_n_logic bit_logic] [rst_logic force_logic code7_logic code6_logic code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic valid_logic] controller
* outputs later than the delay after the step that carried them make d_cosim cut that step back, and a cut step that
* ngspice shortens again lands behind Icarus, which prints "time reversal"; at 100 ps the outputs rarely need the cut
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_controller.vvp"] delay=100p
abridge_drive [rst_logic force_logic] [rst force] logic_drive
.model logic_drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* code and valid at 0 v and 1 v, for measurement only
abridge_code [code7_logic code6_logic code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic valid_logic] [code7 code6 code5 code4 code3 code2 code1 code0 valid] logic_code
.model logic_code dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
