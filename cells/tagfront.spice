* ----------------------------------------------------------------------------
* tagfront.spice    top level of the tag front end
* ----------------------------------------------------------------------------
.include ../rtl/tf_ctrl_cosim.spice

.subckt tagfront LA LB MOD TCK TDI VBYP VDD ATB VSS

* VRECT is the bypass pad net, so it carries the name VBYP throughout. The
* regulator runs from VREG, VBYP filtered in tf_storage.

* antenna side
XTANK  LA LB VSS                 tf_tank
XRECT  LA LB VBR VSS             tf_rect
XMOD   LA LB MODH VSS            tf_modulator
XLIM   LA LB VBR VLIM MODH VSS   tf_limiter
XRB    VBR VBYP MODH IBRB VSS    tf_rblock
XSTORE VBYP VREG VDD VSS         tf_storage

* reference and regulator
XBG    VBYP VREF VPTAT IBEA IBPOR IBRB IBBUF VSS tf_bandgap
XEA    VREG VREF VDD IBEA CMP GATE VSS           tf_ldo_ea
XPASS  VREG GATE CMP VDD BGOKH VSS               tf_ldo_pass
XPOR   VBYP VDD VREF IBPOR RSTN RDYH BGOKH VSS   tf_por

* rail logic
XIN    MOD TCK TDI MODI TCKI TDII VDD VSS        tf_inputs
XCTRL  TCKI TDII RSTN TEST FORCE SEL0 SEL1 SEL2 SEL3 VDD VSS tf_ctrl_cosim

* level shifters
XLSMOD MODI  FORCE VDD RDYH VBYP MODLS MODLSB VSS tf_lvlshift
XLSTST TEST  VSS   VDD RDYH VBYP TESTH TESTB  VSS tf_lvlshift
XLSEL0 SEL0  VSS   VDD RDYH VBYP SELH0 SELB0  VSS tf_lvlshift
XLSEL1 SEL1  VSS   VDD RDYH VBYP SELH1 SELB1  VSS tf_lvlshift
XLSEL2 SEL2  VSS   VDD RDYH VBYP SELH2 SELB2  VSS tf_lvlshift
XLSEL3 SEL3  VSS   VDD RDYH VBYP SELH3 SELB3  VSS tf_lvlshift

* modulator drive
* The shifter's slow output edge suits the test gates, not the 0.7 to 1 pF
* on MODH, so a buffer of its own drives MODH.
XMODDRV MODLS RDYH VBYP MODH VSS                 tf_moddrv

* test path
XMUX   VREF VDD VPTAT VLIM SELH0 SELH1 SELH2 SELH3 SELB0 SELB1 SELB2 SELB3 TBIN VBYP VSS tf_testmux
XBUF   TBIN ATB TESTH TESTB IBBUF VBYP VSS       tf_testbuf

* wire loads
* Estimated routing capacitance of the long nets, 5 fF each before layout.
* GATE and CMP run only between the drawn cells, whose extracted netlists
* carry their wiring, so they have no estimate.
CWREF  VREF  VSS 5f
CWRDY  RDYH  VSS 5f
CWRST  RSTN  VSS 5f
CWMOD  MODH  VSS 5f
CWTB   TBIN  VSS 5f
CWPT   VPTAT VSS 5f
CWLIM  VLIM  VSS 5f
.ends tagfront
