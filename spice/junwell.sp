* junwell macro

* The controller runs in d_cosim. The deck that includes this file defines
* the model junwell_ctrl_model, because the path of the built controller
* belongs to the run.

.subckt junwell vdd vss vbb ref rst_n en k5 k4 k3 k2 k1 k0
+ pcode8 pcode7 pcode6 pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 pcode_valid lock limit

* Read pins and ring into the controller
.model junwell_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aread [k5 k4 k3 k2 k1 k0 en rst_n ring_clk ref]
+ [d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_en d_rst_n d_ring d_ref] junwell_adc

* Run the controller
* d_cosim takes the first node of a list as the highest bit of the vector.
actrl [d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_en d_rst_n d_ring d_ref]
+ [d_limit d_lock d_pcode_valid
+ d_pcode8 d_pcode7 d_pcode6 d_pcode5 d_pcode4 d_pcode3 d_pcode2 d_pcode1 d_pcode0
+ d_rate2 d_rate1 d_rate0 d_up_en d_dn_en d_clamp d_ring_en] junwell_ctrl_model

* Drive the controller outputs
.model junwell_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1e-15
adac [d_ring_en d_clamp d_dn_en d_up_en d_rate0 d_rate1 d_rate2]
+ [c_ring_en c_clamp c_dn_en c_up_en c_rate0 c_rate1 c_rate2] junwell_dac
adigital [d_pcode0 d_pcode1 d_pcode2 d_pcode3 d_pcode4 d_pcode5 d_pcode6 d_pcode7 d_pcode8
+ d_pcode_valid d_lock d_limit]
+ [pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6 pcode7 pcode8
+ pcode_valid lock limit] junwell_dac

* Buffer each control line into its block
xbuf_ring_en c_ring_en vss vss vdd vdd ring_en sky130_fd_sc_hd__buf_2
xbuf_clamp c_clamp vss vss vdd vdd clamp sky130_fd_sc_hd__buf_2
xbuf_dn_en c_dn_en vss vss vdd vdd dn_en sky130_fd_sc_hd__buf_2
xbuf_up_en c_up_en vss vss vdd vdd up_en sky130_fd_sc_hd__buf_2
xbuf_rate0 c_rate0 vss vss vdd vdd rate0 sky130_fd_sc_hd__buf_2
xbuf_rate1 c_rate1 vss vss vdd vdd rate1 sky130_fd_sc_hd__buf_2
xbuf_rate2 c_rate2 vss vss vdd vdd rate2 sky130_fd_sc_hd__buf_2
* estimated wire of each control route
cw_ring_en ring_en vss 5f
cw_clamp clamp vss 5f
cw_dn_en dn_en vss 5f
cw_up_en up_en vss 5f
cw_rate0 rate0 vss 5f
cw_rate1 rate1 vss 5f
cw_rate2 rate2 vss 5f

* Measure the process with the replica ring
xring ring_en ring_out vbb vdd vss ring
* The ring's p-well junction to its deep n-well has no drawn device in the ring cell.
xring_well vbb vdd well_junction area=400 perim=90
xring_buf ring_out ring_clk vdd vss ring_buf
cw_ring_out ring_out vss 3f
cw_ring_clk ring_clk vss 5f

* Move the well
xpump_clk rate2 rate1 rate0 pump_clock vdd vss pump_clk
xpump_neg pump_clock dn_en vbb vdd vss pump_neg
xpump_ret pump_clock up_en clamp vbb vdd vss pump_ret
cw_pump_clock pump_clock vss 10f

.ends junwell
