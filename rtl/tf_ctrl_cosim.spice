* ----------------------------------------------------------------------------
* tf_ctrl_cosim.spice    test-mode controller as Icarus co-simulation
* ----------------------------------------------------------------------------

.subckt tf_ctrl_cosim TCKI TDII RSTN TEST FORCE SEL0 SEL1 SEL2 SEL3 VDD VSS

* input bridges
aadc [%vd(TCKI VSS) %vd(TDII VSS) %vd(RSTN VSS) %vd(start VSS)]
+    [tck_d tdi_d rstn_line start_d] tf_ctrl_adc

* start-up reset
* Icarus takes the input values present at time zero before its processes
* run, so a reset held low from time zero is never seen as an edge. RSTN is
* therefore held high for the first nanosecond, which turns such a reset into
* a real falling edge. A reset that is high at time zero is left alone.
vstart start VSS pwl(0 1.2 1n 1.2 1.1n 0)
astart [rstn_line start_d] rstn_d tf_ctrl_or

* controller
* Port order follows the module, and the SEL vector is passed MSB first.
acosim [tck_d tdi_d rstn_d] [test_d force_d sel3_d sel2_d sel1_d sel0_d]
+      tf_ctrl_vvp

* output bridges
adac [test_d force_d sel0_d sel1_d sel2_d sel3_d]
+    [test_a force_a sel0_a sel1_a sel2_a sel3_a] tf_ctrl_dac

* rail buffers
xtest  TEST  test_a  VDD VSS sg13g2_buf_1
xforce FORCE force_a VDD VSS sg13g2_buf_1
xsel0  SEL0  sel0_a  VDD VSS sg13g2_buf_1
xsel1  SEL1  sel1_a  VDD VSS sg13g2_buf_1
xsel2  SEL2  sel2_a  VDD VSS sg13g2_buf_1
xsel3  SEL3  sel3_a  VDD VSS sg13g2_buf_1

* ---- models ----------------------------------------------------------------
.model tf_ctrl_adc adc_bridge (in_low=0.6      in_high=0.6
+                              rise_delay=1e-10 fall_delay=1e-10)
.model tf_ctrl_or  d_or       (rise_delay=1e-10 fall_delay=1e-10)
.model tf_ctrl_dac dac_bridge (out_low=0        out_high=1.2    out_undef=0.6
+                              t_rise=1e-10     t_fall=1e-10)
.model tf_ctrl_vvp d_cosim    (simulation="ivlng" delay=1e-10
+                              sim_args=["$ROOT/build/rtl/tf_ctrl.vvp"])

.ends tf_ctrl_cosim
