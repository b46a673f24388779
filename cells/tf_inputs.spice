* ----------------------------------------------------------------------------
* tf_inputs.spice    pull-downs and buffers of the MOD, TCK and TDI pins
* ----------------------------------------------------------------------------

.subckt tf_inputs MOD TCK TDI MODI TCKI TDII VDD VSS

* ---- pull-downs ------------------------------------------------------------
* The gates sit on VDD, so the pins are only held low once the rail is up.
xpd_mod  MOD  VDD VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1  ; about 4 uA at 1.26 V, long channel keeps it weak
xpd_tck  TCK  VDD VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1  ; about 4 uA at 1.26 V, long channel keeps it weak
xpd_tdi  TDI  VDD VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1  ; about 4 uA at 1.26 V, long channel keeps it weak

* ---- MOD buffer ------------------------------------------------------------
xmod_n1  mod_b MOD   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; small input load on the pin
xmod_p1  mod_b MOD   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1  ; twice the NMOS, threshold near mid-rail
xmod_n2  MODI  mod_b VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1  ; twice the first stage, drives the next stage
xmod_p2  MODI  mod_b VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1  ; twice the NMOS for balanced edges

* ---- TCK buffer ------------------------------------------------------------
xtck_n1  tck_b TCK   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; small input load on the pin
xtck_p1  tck_b TCK   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1  ; twice the NMOS, threshold near mid-rail
xtck_n2  TCKI  tck_b VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1  ; twice the first stage, drives the next stage
xtck_p2  TCKI  tck_b VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1  ; twice the NMOS for balanced edges

* ---- TDI buffer ------------------------------------------------------------
xtdi_n1  tdi_b TDI   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; small input load on the pin
xtdi_p1  tdi_b TDI   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1  ; twice the NMOS, threshold near mid-rail
xtdi_n2  TDII  tdi_b VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1  ; twice the first stage, drives the next stage
xtdi_p2  TDII  tdi_b VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1  ; twice the NMOS for balanced edges

.ends tf_inputs
