adc_controller cosimulation smoke test, two conversions at 40 MHz

* stimulus
* the first rising edge of clk (12.5 ns) comes after rst_n rises, so the
* controller sees the reset only as a level held from time zero
vclk clk 0 pulse(0 1.2 12.45n 100p 100p 12.4n 25n)
vrstn rst_n 0 pwl(0 0 5n 0 5.1n 1.2)

* bit_in is high in one period of three, starting with the period of the first
* edge, so the counted windows hold 86 and then 85 ones
vbit bit_in 0 pulse(0 1.2 12.75n 100p 100p 24.9n 75n)

* controller
abridge_in [clk rst_n bit_in] [clk_d rst_n_d bit_in_d] logic_in
.model logic_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

actl [clk_d rst_n_d bit_in_d] [rst_d force_one_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_controller.vvp"] delay=10p

abridge_out [rst_d force_one_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ [rst force_one code7 code6 code5 code4 code3 code2 code1 code0 valid] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)

.control
tran 0.1n 13.1u

let code = (128*code7 + 64*code6 + 32*code5 + 16*code4 + 8*code3 + 4*code2 + 2*code1 + code0) / 1.2

* reset and forced period
meas tran rst_in_reset find rst at=4n
meas tran force_in_reset find force_one at=4n
meas tran rst_fall when rst=0.6 fall=1
meas tran force_fall when force_one=0.6 fall=1

* conversions
meas tran code_before find code at=6.48u
meas tran valid_first_rise when valid=0.6 rise=1
meas tran valid_first_fall when valid=0.6 fall=1
meas tran code_first find code at=6.5u
meas tran valid_second_rise when valid=0.6 rise=2
meas tran code_second find code at=13u
.endc

.end
