cosim check of the test-mode controller
* ----------------------------------------------------------------------------
* cosim_check.sp    controller co-simulation on the 1.2 V rail
* ----------------------------------------------------------------------------
* tests/test_cosim.sh fills in $PDK_ROOT below, and places a copy of the
* wrapper with $ROOT filled in next to this deck.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tf_ctrl_cosim.spice

* ---- supply and reset ------------------------------------------------------
vvdd  vdd   0 1.2
vrst  rst_s 0 pwl(0 0 20n 0 21n 1.2)
rrst  rst_s rstn 1k
crst  rstn  0 10f

* ---- TCK at 10 MHz ---------------------------------------------------------
vtck  tck_s 0 pulse(0 1.2 50n 1n 1n 49n 100n)
rtck  tck_s tck 1k
ctck  tck   0 10f

* ---- TDI -------------------------------------------------------------------
* key 0xB4, command 0b0110, command 0b0011, MSB first, changing on falling TCK
vtdi  tdi_s 0 pwl(0     1.2  100n  1.2  101n  0    200n  0    201n  1.2
+                 400n  1.2  401n  0    500n  0    501n  1.2  600n  1.2
+                 601n  0    900n  0    901n  1.2  1100n 1.2  1101n 0
+                 1400n 0    1401n 1.2)
rtdi  tdi_s tdi 1k
ctdi  tdi   0 10f

* ---- controller ------------------------------------------------------------
xctrl tck tdi rstn test force sel0 sel1 sel2 sel3 vdd 0 tf_ctrl_cosim
cload_test  test  0 10f
cload_force force 0 10f
cload_sel0  sel0  0 10f
cload_sel1  sel1  0 10f
cload_sel2  sel2  0 10f
cload_sel3  sel3  0 10f

.control
save v(test) v(force) v(sel0) v(sel1) v(sel2) v(sel3)
tran 0.1n 1.8u

* after command 0b0110, last edge at 1.15 us
meas tran test_cmd   find v(test)  at=1.3u
meas tran force_cmd  find v(force) at=1.3u
meas tran sel0_cmd   find v(sel0)  at=1.3u
meas tran sel1_cmd   find v(sel1)  at=1.3u
meas tran sel2_cmd   find v(sel2)  at=1.3u
meas tran sel3_cmd   find v(sel3)  at=1.3u

* after command 0b0011, last edge at 1.55 us
meas tran test_exit  find v(test)  at=1.7u
meas tran sel2_exit  find v(sel2)  at=1.7u
.endc

.end
