* Adders of known levels for the swing bench's tests
* S = CI&(!A+B) at 90 % of VDD or 5 %, CO = A at 97 % or 8 %, td after the inputs cross 1.65 V
.subckt known_adder A B CI CO S VDD VSS td=4n
.model known_bits adc_bridge(in_low=1.65 in_high=1.65 rise_delay=1p fall_delay=1p)
.model known_delay d_buffer(rise_delay={td} fall_delay={td})
.model known_levels dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)
abits [A B CI] [a_now b_now ci_now] known_bits
adelay_a a_now a_late known_delay
adelay_b b_now b_late known_delay
adelay_ci ci_now ci_late known_delay
alevels [a_late b_late ci_late] [a_bit b_bit ci_bit] known_levels
BS S VSS V = v(VDD,VSS)*(0.05 + 0.85*v(ci_bit)*(1 - v(a_bit) + v(a_bit)*v(b_bit)))
BC CO VSS V = v(VDD,VSS)*(0.08 + 0.89*v(a_bit))
.ends

* The same levels 5.5 ns after the inputs, later than the bench samples
.subckt late_adder A B CI CO S VDD VSS
X1 A B CI CO S VDD VSS known_adder td=5.5n
.ends
