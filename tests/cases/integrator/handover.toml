source_ohms = 75
trace_load = "300f"
ref_top = "10k"
ref_bottom = "10k"
ref_filter = "2p"
bias_current = "11.5u"        # both halves, as in the lane: a constant part
bias_resistor = "225k"        # and a part from the supply
sampler_load = "12f"          # gates of three samplers per output
sampler_clock_load = "45f"    # three sampler clocks and their wire
divider_load = "25f"          # six deserialisers
offset_steps = 1.5

# The data trim centres the windows of the clock generator on the bits at the receiver
# output; the test checks it.
[data_trim]                   # s, delay of the data source
tt = -38.1e-12
ss_hot = 35.5e-12
ff_cold = -92.7e-12

# The clock generator's int and rst at vdd/2 in this bench with the generator in place
# (integrator_char.py without --pwl prints them). The test reproduces them with PWL sources
# through bench buffers, since the generator would triple its time; the leads are the
# buffers' delays at the corner.
[clock.tt]
open_a = 11.7e-12
window_a = 576.1e-12
hold_a = 145.0e-12
precharge_a = 472.0e-12
open_b = 17.2e-12
window_b = 566.0e-12
hold_b = 157.2e-12
precharge_b = 472.6e-12
int_rise_lead = 50.2e-12
int_fall_lead = 85.9e-12
rst_rise_lead = 71.3e-12
rst_fall_lead = 77.9e-12

[clock.ss_hot]
open_a = 97.2e-12
window_a = 552.5e-12
hold_a = 173.2e-12
precharge_a = 451.4e-12
open_b = 100.2e-12
window_b = 553.1e-12
hold_b = 193.0e-12
precharge_b = 426.5e-12
int_rise_lead = 62.1e-12
int_fall_lead = 104.4e-12
rst_rise_lead = 96.6e-12
rst_fall_lead = 96.2e-12

[clock.ff_cold]
open_a = -52.4e-12
window_a = 595.2e-12
hold_a = 111.7e-12
precharge_a = 501.6e-12
open_b = -48.9e-12
window_b = 583.7e-12
hold_b = 117.5e-12
precharge_b = 513.8e-12
int_rise_lead = 40.9e-12
int_fall_lead = 72.9e-12
rst_rise_lead = 55.8e-12
rst_fall_lead = 64.5e-12

[limits]
centred_min = 0.90            # of V0, every bit with the window centred
lost_max = 0.70               # of V0, a bit whose neighbour differs on the offset side
full_min = 0.90               # of V0, a full bit with the data offset
memory_max = 0.05             # of V0, full bits against their mean
full_level_min = 0.120        # V, V0 of each half and sign at ss_hot
common_drop_max = 0.300       # V
equalised_max = 0.005         # V
centring_max = 2e-12          # s, window centre against bit centre
width_min = 545e-12           # s, int high at vdd/2, 625 ps less the edge time
width_max = 605e-12           # s
clock_tolerance = 2e-12       # s, PWL edges against the clock generator's
