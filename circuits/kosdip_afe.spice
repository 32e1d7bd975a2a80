.subckt kosdip_afe vbat vss vdd rst_n on sel latch cap flag flag_b trim4 trim3 trim2 trim1 trim0
* enables to the battery domain
Xls_on  vdd vbat    vss on    on_h    on_hb    ls_up
Xvsw    vbat vss on_h on_hb vbat_sw             vswitch
Xls_sel vdd vbat_sw vss sel   sel_h   sel_hb   ls_up
Xls_lat vdd vbat_sw vss latch latch_h latch_hb ls_up

* trim word straight to the divider's switch gates, static while the rail is up
* no shifter: the switches sit at the string's foot, sources within 0.2 V of vss, so 1.08 V
* turns them on; their gates are thick oxide and draw nothing, so no 1.2 V device enters the
* battery domain and nothing draws in sleep
* trim4 is inverted, so the all-zero word is the untrimmed code 16
Xti4    vdd vss trim4 t4                     trim_inv

* references, divider, comparator
Xib     vbat_sw vss on_h on_hb pbias            ibias
Xbg     vbat_sw vss on_h on_hb pbias vref bg_ng bg_ng bandgap  ; loop closed here, so stab can open it
Xdiv    vbat vss on_hb sel_h sel_hb t4 trim3 trim2 trim1 trim0 vtap tap_a tap_b divider
Xcmp    vbat_sw vss on_h on_hb pbias vtap vref latch_h outp outn comparator

* decision to the 1.2 V flag latch
Xld     vdd vss rst_n cap outp outn flag flag_b ls_down

* estimated wire loads, about 0.1 fF/um over a 300 um square floorplan
XWonh   on_h    vss cparasitic c=40f
XWonhb  on_hb   vss cparasitic c=50f
XWsw    vbat_sw vss cparasitic c=50f
XWpb    pbias   vss cparasitic c=30f
XWref   vref    vss cparasitic c=30f
XWtap   vtap    vss cparasitic c=30f
XWselh  sel_h   vss cparasitic c=20f
XWselb  sel_hb  vss cparasitic c=20f
XWlat   latch_h vss cparasitic c=20f
XWop    outp    vss cparasitic c=20f
XWon    outn    vss cparasitic c=20f
XWt4    t4      vss cparasitic c=30f
XWt3    trim3   vss cparasitic c=30f
XWt2    trim2   vss cparasitic c=30f
XWt1    trim1   vss cparasitic c=30f
XWt0    trim0   vss cparasitic c=30f
.ends kosdip_afe
