* Behavioural pfd, pump and filter of the reference loop

.subckt loop_behav_pfd ref fb up dn vddd
aref [ref] [ref_d] edge_bridge
afb [fb] [fb_d] edge_bridge
aup high ref_d null reset up_d null flop
adn high fb_d null reset dn_d null flop
aboth [up_d dn_d] reset reset_delay
ahigh high one
aout [up_d dn_d] [up dn] pulse_dac
.model edge_bridge adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=5p fall_delay=5p
.model flop d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p
.model reset_delay d_and rise_delay=230p fall_delay=20p
.model one d_pullup
.model pulse_dac dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
.ends loop_behav_pfd

* Z(s) = 1/(k s C1) + Rsc/(1 + s Rsc C2), driven by Icp (up - dn)
* The pump is held off while vt_sel0 is high, as the preset holds vtune in the cell.
.subckt loop_behav_cpf up dn vt_sel0 vtune vt_mid icp=200u k=4 c1=22p rsc=11.3k c2=5.7p
Bclose close 0 V = 1 - v(vt_sel0) / {vddd}
Bintegral 0 integral I = {icp/k} * (v(up) - v(dn)) * v(close)
Cintegral integral 0 {c1}
Rstart integral vt_mid 1e15
Bproportional 0 proportional I = {icp} * (v(up) - v(dn)) * v(close)
Rproportional proportional 0 {rsc}
Cproportional proportional 0 {c2}
Etune vtune 0 vol = 'v(integral) + v(proportional)'
.ends loop_behav_cpf
