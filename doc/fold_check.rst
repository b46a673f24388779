Folded netlist check
====================

Benches at tt with no mismatch, on commit f456577, each run once with the drawn
cells as Magic extracts them and once folded by tools/fold.py. Written by
``make fold-check`` (tools/fold_check.py). Figures are from the extracted layout.

The table gives each figure, the bound it must meet and the CPU time of each run.

=========  ==============  ============  =========  =========  ==========  ========  ========  ====
Bench      Figure          Case          Magic      Folded     Difference  Magic s   Folded s  Met
=========  ==============  ============  =========  =========  ==========  ========  ========  ====
rail       err_mv          tt vdd=1.6        8.238      8.238     +0.0000        45        34  yes 
rail       err_mv          tt vdd=3.5        7.955      7.955     +0.0000        45        34  yes 
bg_line    excursion_mv    tt                24.94      24.91     -0.0300        40        36  yes 
ldo_line   err_mv          tt                25.69      25.69     +0.0020        12        13  yes 
=========  ==============  ============  =========  =========  ==========  ========  ========  ====

The bounds are 0.1 mV on the rail's error and 5 % on the other two figures. CPU seconds
cover every case of a bench on one netlist.
