Letnull channel insertion loss at 800 MHz
.include ../channel/letnull_trace.spice

* 50 OHM PORTS
Vsrc src 0 dc 0 ac 1
Rsrc src v_in 50
Rload v_out 0 50

* NEIGHBOURS TERMINATED
Ra_in a_in 0 50
Ra_out a_out 0 50
Rb_in b_in 0 50
Rb_out b_out 0 50

Xtrace a_in v_in b_in a_out v_out b_out 0 letnull_trace

.control
set num_threads=1
ac lin 1 800meg 800meg
let loss_db = -db(2*v(v_out)/v(src))
print loss_db
.endc
.end
