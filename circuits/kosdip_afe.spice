* kosdip_afe: the analog front end of kosdip, instances only (architecture, Block diagram).
* Ports: vbat vss vdd rst_n on sel latch cap flag flag_b.
*   vbat: the cell's pin (1.45 to 2.8 V); vdd: the 1.2 V logic rail; on, sel, latch, cap and
*   rst_n: the sequencer's 1.2 V outputs and the chip reset; flag, flag_b: the stored decision.
* Included by the benches, never listed as a cell. Wire loads are kit cparasitic estimates for
* the routes a floorplan of about 300 um x 300 um gives (about 0.1 fF/um): long nets 30 to 50 fF.
.subckt kosdip_afe vbat vss vdd rst_n on sel latch cap flag flag_b
* enables to the battery domain: on on raw vbat; sel and latch on the switched rail
Xls_on  vdd vbat    vss on    on_h    on_hb    ls_up
Xvsw    vbat vss on_h on_hb vbat_sw             vswitch
Xls_sel vdd vbat_sw vss sel   sel_h   sel_hb   ls_up
Xls_lat vdd vbat_sw vss latch latch_h latch_hb ls_up
* references, divider, comparator
Xib     vbat_sw vss on_h pbias                  ibias
Xbg     vbat_sw vss on_h on_hb pbias vref bg_ng bg_ng bandgap  ; loop closed here (ng_amp = ng)
Xdiv    vbat vss on_hb sel_h sel_hb vtap        divider
Xcmp    vbat_sw vss on_h pbias vtap vref latch_h outp outn comparator
* decision down to the 1.2 V flag latch
Xld     vdd vss rst_n cap outp outn flag flag_b ls_down
* estimated wire loads
XWonh   on_h    vss cparasitic c=40f   ; to the vswitch header, ibias, bandgap, comparator
XWonhb  on_hb   vss cparasitic c=50f   ; to the vswitch and divider headers
XWsw    vbat_sw vss cparasitic c=50f   ; switched rail
XWpb    pbias   vss cparasitic c=30f   ; ibias to bandgap and comparator
XWref   vref    vss cparasitic c=30f   ; bandgap to comparator
XWtap   vtap    vss cparasitic c=30f   ; divider to comparator
XWselh  sel_h   vss cparasitic c=20f
XWselb  sel_hb  vss cparasitic c=20f
XWlat   latch_h vss cparasitic c=20f
XWop    outp    vss cparasitic c=20f   ; comparator to ls_down
XWon    outn    vss cparasitic c=20f
.ends kosdip_afe
