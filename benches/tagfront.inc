* ----------------------------------------------------------------------------
* tagfront.inc    models and netlists for hand runs of the benches
* ----------------------------------------------------------------------------
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* leaf blocks
.include ../cells/tf_tank.spice
.include ../cells/tf_rect.spice
.include ../cells/tf_rblock.spice
.include ../cells/tf_storage.spice
.include ../cells/tf_limiter.spice
.include ../cells/tf_bandgap.spice
.include ../cells/tf_ldo_ea.spice
.include ../cells/tf_ldo_pass.spice
.include ../cells/tf_por.spice
.include ../cells/tf_lvlshift.spice
.include ../cells/tf_moddrv.spice
.include ../cells/tf_modulator.spice
.include ../cells/tf_testmux.spice
.include ../cells/tf_testbuf.spice
.include ../cells/tf_inputs.spice

* top
.include ../cells/tagfront.spice
