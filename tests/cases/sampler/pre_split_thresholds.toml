# Thresholds in use of half A while the trim ladders were still inside letnull_sampler (commit a93932e),
# from 16 servo cycles a code, which brackets each threshold within about 1 mV.
# Generator, run on that commit at each corner:
# python3 -c "import sys; sys.path.insert(0, 'scripts'); import thresholds; thresholds.SERVO_CYCLES = 16;
#   sys.argv = ['thresholds.py', CORNER, '--codes=-48,0,48', '--jobs', '1']; thresholds.main()"
codes = [-48, 0, 48]
servo_cycles = 16

[tt]
v0_one_mv = 235.3
v0_zero_mv = -207.5
thresholds_mv = [-163.8, 4.8, 169.6]

[ss_hot]
v0_one_mv = 192.4
v0_zero_mv = -170.2
thresholds_mv = [-162.1, 4.4, 169.2]

[ff_cold]
v0_one_mv = 286.6
v0_zero_mv = -252.6
thresholds_mv = [-165.4, 5.1, 171.6]
