Bench run time
==============

One CI run (``bash .ci/run``) of commit c3aa6db on this machine (8 cores),
recorded by ``make bench-time`` (tools/bench_time.py). The drawn cells are simulated
extracted. CPU times are the sum over every ngspice run of a bench, at every corner and
sample; the runs share the cores, so they depend on the load.

The table gives the CPU time of each bench, most expensive first.

===========  ============  =====  ===========
Config       Bench          Runs   CPU minutes
===========  ============  =====  ===========
tagfront     field            18         58.1
tagfront     rail            186         52.9
tagfront     testmode         46         43.9
tagfront     bg_start          9          8.9
tagfront     bg_vref          90          2.6
tagfront     powerup           3          1.9
other        faults and h    109          1.5
tagfront     bg_line           3          1.3
tf_ldo_ea    ea_offset        90          1.3
tagfront     limiter           3          1.0
tagfront     ldo_gap           3          0.9
tagfront     field_strong      3          0.8
tagfront     iq                1          0.5
tagfront     ldo_line          3          0.5
tagfront     bg_loop           6          0.2
tagfront     ldo_start         3          0.2
tf_bandgap   bg_vref           3          0.1
tagfront     ldo_loop         12          0.1
tagfront     testbuf_loop     12          0.1
tf_ldo_pass  pass_drop         3          0.0
===========  ============  =====  ===========

All ngspice runs took 176.7 CPU minutes. The whole CI run, builds, layout
checks and tests included, took 179.1 CPU minutes and 1784 s (29.7 min) of wall time.

The field bench took these wall times at each corner, in seconds. The antenna-side
decks run one after another beside the burst.

=========  =====  =====  =====  =====
Corner     Ramps  Burst  Side   Total
=========  =====  =====  =====  =====
tt           245    595    390    840
ss_cold      419    839    423   1258
ff_hot       206    587    376    793
=========  =====  =====  =====  =====
