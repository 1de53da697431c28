.include letnull_trace.spice

.subckt letnull_channel a_in v_in b_in a_out v_out b_out vss
Xtrace a_in v_in b_in a_out v_out b_out vss letnull_trace

* PAD AND ESD
Cpad_a_in a_in vss 150f
Cpad_v_in v_in vss 150f
Cpad_b_in b_in vss 150f
Cpad_a_out a_out vss 150f
Cpad_v_out v_out vss 150f
Cpad_b_out b_out vss 150f
.ends letnull_channel
