Time step check
===============

Written by ``make step-check`` (tools/step_check.py) at commit 76ab96d. Each bench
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
rail       tt        1.6     err_mv        8.2380        8.2380        +0.0000     52.1         17.5      yes
rail       tt        1.6     pad_drop_mv   0.1830        0.1830        +0.0000     52.1         17.5      yes
rail       tt        3.5     err_mv        7.9550        7.9550        +0.0000     52.4         18.4      yes
rail       tt        3.5     pad_drop_mv   0.1860        0.1860        +0.0000     52.4         18.4      yes
rail       ss_cold   1.6     err_mv        14.1240       14.1240       +0.0000     56.5         29.0      yes
rail       ss_cold   1.6     pad_drop_mv   0.1580        0.1580        +0.0000     56.5         29.0      yes
rail       ss_cold   3.5     err_mv        14.1030       14.1030       +0.0000     63.1         30.7      yes
rail       ss_cold   3.5     pad_drop_mv   0.1620        0.1620        +0.0000     63.1         30.7      yes
rail       ff_hot    1.6     err_mv        2.3320        2.3320        +0.0000     45.3         18.6      yes
rail       ff_hot    1.6     pad_drop_mv   0.2160        0.2160        +0.0000     45.3         18.6      yes
rail       ff_hot    3.5     err_mv        1.5830        1.5830        +0.0000     46.3         18.5      yes
rail       ff_hot    3.5     pad_drop_mv   0.2190        0.2190        +0.0000     46.3         18.5      yes
testmode   tt        2.5     vref_err_mv   0.0700        0.0700        +0.0000     87.3         44.9      yes
testmode   tt        2.5     pad_drop_mv   0.2310        0.2310        +0.0000     87.3         44.9      yes
testmode   tt        3.5     vref_err_mv   0.0720        0.0720        +0.0000     86.6         42.1      yes
testmode   tt        3.5     pad_drop_mv   0.2340        0.2340        +0.0000     86.6         42.1      yes
testmode   ss_cold   2.5     vref_err_mv   0.0720        0.0660        -0.0060     130.8        73.7      yes
testmode   ss_cold   2.5     pad_drop_mv   0.1980        0.1980        +0.0000     130.8        73.7      yes
testmode   ss_cold   3.5     vref_err_mv   0.0220        0.0310        +0.0090     141.2        70.7      yes
testmode   ss_cold   3.5     pad_drop_mv   0.2010        0.2010        +0.0000     141.2        70.7      yes
testmode   ff_hot    2.5     vref_err_mv   0.1090        0.1100        +0.0010     93.5         47.5      yes
testmode   ff_hot    2.5     pad_drop_mv   0.2750        0.2750        +0.0000     93.5         47.5      yes
testmode   ff_hot    3.5     vref_err_mv   0.1070        0.1070        +0.0000     92.2         50.4      yes
testmode   ff_hot    3.5     pad_drop_mv   0.2780        0.2780        +0.0000     92.2         50.4      yes
bg_vref    tt        corner  err_mv        7.7420        7.7420        +0.0000     12.1         4.7       yes
bg_vref    tt        corner  vref_mv       1207.7400     1207.7400     +0.0000     12.1         4.7       yes
bg_vref    ss_cold   corner  err_mv        14.0340       14.0340       +0.0000     11.8         4.6       yes
bg_vref    ss_cold   corner  vref_mv       1214.0300     1214.0300     +0.0000     11.8         4.6       yes
bg_vref    ff_hot    corner  err_mv        1.4010        1.4010        +0.0000     13.0         4.6       yes
bg_vref    ff_hot    corner  vref_mv       1201.4000     1201.4000     +0.0000     13.0         4.6       yes
=========  ========  ======  ============  ============  ============  ==========  ===========  ========  =====
