Time step check
===============

Written by ``make step-check`` (tools/step_check.py) at commit b136de7. Each bench
was run with signoff sim at each corner and supply, with no mismatch samples, once
at the reference step of 10 ns and the reference window, and once as its deck
stands. A figure is met when it lies within 0.1 mV of its reference.

The settings of each run are the following.

- rail: reference tmax=1e-08, tload=4e-05, chosen tmax=100n, tload=40u
- testmode: reference tmax=1e-08, tkey=3.5e-05, chosen tmax=100n, tkey=25u
- bg_vref: reference tmax=1e-08, tread=4e-05, chosen tmax=100n, tread=40u

The table gives the figures in mV and the CPU seconds of each run.

=========  ========  ======  ============  ============  ============  ==========  ===========  ========  =====
Bench      Corner    Supply  Figure        Reference     Chosen        Difference  Reference    Chosen    Met
                                                                                   (s)          (s)
=========  ========  ======  ============  ============  ============  ==========  ===========  ========  =====
rail       tt        1.6     err_mv        8.2200        8.2200        +0.0000     54.7         22.6      yes
rail       tt        1.6     pad_drop_mv   0.1820        0.1820        +0.0000     54.7         22.6      yes
rail       tt        3.5     err_mv        7.9380        7.9380        +0.0000     58.8         20.7      yes
rail       tt        3.5     pad_drop_mv   0.1850        0.1850        +0.0000     58.8         20.7      yes
rail       ss_cold   1.6     err_mv        14.1060       14.1060       +0.0000     71.4         34.7      yes
rail       ss_cold   1.6     pad_drop_mv   0.1570        0.1570        +0.0000     71.4         34.7      yes
rail       ss_cold   3.5     err_mv        14.0860       14.0860       +0.0000     87.9         32.6      yes
rail       ss_cold   3.5     pad_drop_mv   0.1610        0.1610        +0.0000     87.9         32.6      yes
rail       ff_hot    1.6     err_mv        2.3170        2.3170        +0.0000     60.0         25.7      yes
rail       ff_hot    1.6     pad_drop_mv   0.2150        0.2150        +0.0000     60.0         25.7      yes
rail       ff_hot    3.5     err_mv        1.5580        1.5580        +0.0000     71.4         22.3      yes
rail       ff_hot    3.5     pad_drop_mv   0.2170        0.2170        +0.0000     71.4         22.3      yes
testmode   tt        2.5     vref_err_mv   0.0690        0.0690        +0.0000     126.8        62.1      yes
testmode   tt        2.5     pad_drop_mv   0.2290        0.2290        +0.0000     126.8        62.1      yes
testmode   tt        3.5     vref_err_mv   0.0710        0.0710        +0.0000     113.8        51.1      yes
testmode   tt        3.5     pad_drop_mv   0.2320        0.2320        +0.0000     113.8        51.1      yes
testmode   ss_cold   2.5     vref_err_mv   0.0840        0.0770        -0.0070     153.6        80.2      yes
testmode   ss_cold   2.5     pad_drop_mv   0.1970        0.1970        +0.0000     153.6        80.2      yes
testmode   ss_cold   3.5     vref_err_mv   0.0150        0.0240        +0.0090     141.6        86.4      yes
testmode   ss_cold   3.5     pad_drop_mv   0.2000        0.2000        +0.0000     141.6        86.4      yes
testmode   ff_hot    2.5     vref_err_mv   0.1090        0.1090        +0.0000     110.5        46.6      yes
testmode   ff_hot    2.5     pad_drop_mv   0.2730        0.2730        +0.0000     110.5        46.6      yes
testmode   ff_hot    3.5     vref_err_mv   0.1070        0.1070        +0.0000     96.1         53.0      yes
testmode   ff_hot    3.5     pad_drop_mv   0.2760        0.2760        +0.0000     96.1         53.0      yes
bg_vref    tt        corner  err_mv        7.7180        7.7180        +0.0000     15.2         6.2       yes
bg_vref    tt        corner  vref_mv       1207.7200     1207.7200     +0.0000     15.2         6.2       yes
bg_vref    ss_cold   corner  err_mv        14.0180       14.0180       +0.0000     15.5         5.7       yes
bg_vref    ss_cold   corner  vref_mv       1214.0200     1214.0200     +0.0000     15.5         5.7       yes
bg_vref    ff_hot    corner  err_mv        1.3690        1.3690        +0.0000     14.6         5.8       yes
bg_vref    ff_hot    corner  vref_mv       1201.3700     1201.3700     +0.0000     14.6         5.8       yes
=========  ========  ======  ============  ============  ============  ==========  ===========  ========  =====
