* stab: bandgap loop gain, opened between the amplifier output and the mirror gate
* Tian's double injection on the settled operating point, which a transient finds first
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vcell cell 0 dc {vbat} pwl(0 0 1u {vbat})
Rcell cell vbat 100
Vlo lo 0 0
* monitor on, comparator in reset
Xls_on  vdd vbat    0 vdd on_h    on_hb    ls_up
Xvsw    vbat 0 on_h on_hb vbat_sw           vswitch
Xls_lat vdd vbat_sw 0 lo  latch_h latch_hb ls_up
Xib     vbat_sw 0 on_h on_hb pbias          ibias
Xbg     vbat_sw 0 on_h on_hb pbias vref ngo ng bandgap
Vtap    tap_s 0 0.5
Rtap    tap_s vtap 500k
Xcmp    vbat_sw 0 on_h on_hb pbias vtap vref latch_h outp outn comparator
XWpb    pbias   0 cparasitic c=30f
XWref   vref    0 cparasitic c=30f
XWtap   vtap    0 cparasitic c=30f
* loop break
Vinj ng ngo dc 0 ac 1
Iinj 0 ng dc 0 ac 0
.option itl1=500
.param ns_xbg_na=0 ns_xbg_nb=0 ns_ng=0 ns_ngo=0 ns_xbg_sx=0 ns_xbg_sy=0 ns_vref=0 ns_xbg_ta=0 ns_xbg_tb=0 ns_xbg_da=0 ns_xbg_db=0 ns_xbg_dp=0 ns_xbg_tail=0 ns_pbias=0 ns_xib_g=0 ns_xib_h=0 ns_xib_x=0 ns_xib_c=0 ns_xib_k=0 ns_xib_kb=0 ns_vbat_sw=0 ns_xbg_ncz=0 ns_xbg_nsu=0 ns_xbg_sxl=0 ns_xbg_sxe=0
+ ns_latch_h=0 ns_latch_hb=0 ns_on_h=0 ns_on_hb=0 ns_xls_lat_x=0 ns_xls_lat_y=0 ns_xls_on_x=0 ns_xls_on_y=0
.nodeset v(xbg.na)={ns_xbg_na} v(xbg.nb)={ns_xbg_nb} v(ng)={ns_ng} v(ngo)={ns_ngo} v(xbg.sx)={ns_xbg_sx} v(xbg.sy)={ns_xbg_sy} v(vref)={ns_vref} v(xbg.ta)={ns_xbg_ta} v(xbg.tb)={ns_xbg_tb} v(xbg.da)={ns_xbg_da} v(xbg.db)={ns_xbg_db} v(xbg.dp)={ns_xbg_dp} v(xbg.tail)={ns_xbg_tail} v(pbias)={ns_pbias} v(xib.g)={ns_xib_g} v(xib.h)={ns_xib_h} v(xib.x)={ns_xib_x} v(xib.c)={ns_xib_c} v(xib.k)={ns_xib_k} v(xib.kb)={ns_xib_kb} v(vbat_sw)={ns_vbat_sw} v(xbg.ncz)={ns_xbg_ncz} v(xbg.nsu)={ns_xbg_nsu} v(xbg.sxl)={ns_xbg_sxl} v(xbg.sxe)={ns_xbg_sxe}
* the shifters' latched states too, without which the search at ss with bcs passives falls to the
* state with the bandgap off
.nodeset v(latch_h)={ns_latch_h} v(latch_hb)={ns_latch_hb} v(on_h)={ns_on_h} v(on_hb)={ns_on_hb} v(xls_lat.x)={ns_xls_lat_x} v(xls_lat.y)={ns_xls_lat_y} v(xls_on.x)={ns_xls_on_x} v(xls_on.y)={ns_xls_on_y}
.control
tran 50n 150u uic
let vref_tr = v(vref)[length(v(vref))-1]
set vref_tr = $&vref_tr
let x = v(xbg.na)[length(v(xbg.na))-1]
alterparam ns_xbg_na = $&x
let x = v(xbg.nb)[length(v(xbg.nb))-1]
alterparam ns_xbg_nb = $&x
let x = v(ng)[length(v(ng))-1]
alterparam ns_ng = $&x
let x = v(ngo)[length(v(ngo))-1]
alterparam ns_ngo = $&x
let x = v(xbg.sx)[length(v(xbg.sx))-1]
alterparam ns_xbg_sx = $&x
let x = v(xbg.sy)[length(v(xbg.sy))-1]
alterparam ns_xbg_sy = $&x
let x = v(vref)[length(v(vref))-1]
alterparam ns_vref = $&x
let x = v(xbg.ta)[length(v(xbg.ta))-1]
alterparam ns_xbg_ta = $&x
let x = v(xbg.tb)[length(v(xbg.tb))-1]
alterparam ns_xbg_tb = $&x
let x = v(xbg.da)[length(v(xbg.da))-1]
alterparam ns_xbg_da = $&x
let x = v(xbg.db)[length(v(xbg.db))-1]
alterparam ns_xbg_db = $&x
let x = v(xbg.dp)[length(v(xbg.dp))-1]
alterparam ns_xbg_dp = $&x
let x = v(xbg.tail)[length(v(xbg.tail))-1]
alterparam ns_xbg_tail = $&x
let x = v(pbias)[length(v(pbias))-1]
alterparam ns_pbias = $&x
let x = v(xib.g)[length(v(xib.g))-1]
alterparam ns_xib_g = $&x
let x = v(xib.h)[length(v(xib.h))-1]
alterparam ns_xib_h = $&x
let x = v(xib.x)[length(v(xib.x))-1]
alterparam ns_xib_x = $&x
let x = v(xib.c)[length(v(xib.c))-1]
alterparam ns_xib_c = $&x
let x = v(xib.k)[length(v(xib.k))-1]
alterparam ns_xib_k = $&x
let x = v(xib.kb)[length(v(xib.kb))-1]
alterparam ns_xib_kb = $&x
let x = v(vbat_sw)[length(v(vbat_sw))-1]
alterparam ns_vbat_sw = $&x
let x = v(xbg.ncz)[length(v(xbg.ncz))-1]
alterparam ns_xbg_ncz = $&x
let x = v(xbg.nsu)[length(v(xbg.nsu))-1]
alterparam ns_xbg_nsu = $&x
let x = v(xbg.sxl)[length(v(xbg.sxl))-1]
alterparam ns_xbg_sxl = $&x
let x = v(xbg.sxe)[length(v(xbg.sxe))-1]
alterparam ns_xbg_sxe = $&x
let x = v(latch_h)[length(v(latch_h))-1]
alterparam ns_latch_h = $&x
let x = v(latch_hb)[length(v(latch_hb))-1]
alterparam ns_latch_hb = $&x
let x = v(on_h)[length(v(on_h))-1]
alterparam ns_on_h = $&x
let x = v(on_hb)[length(v(on_hb))-1]
alterparam ns_on_hb = $&x
let x = v(xls_lat.x)[length(v(xls_lat.x))-1]
alterparam ns_xls_lat_x = $&x
let x = v(xls_lat.y)[length(v(xls_lat.y))-1]
alterparam ns_xls_lat_y = $&x
let x = v(xls_on.x)[length(v(xls_on.x))-1]
alterparam ns_xls_on_x = $&x
let x = v(xls_on.y)[length(v(xls_on.y))-1]
alterparam ns_xls_on_y = $&x
reset
op
let vref_op = v(vref)
let dv = abs(vref_op - $vref_tr)
if dv < 1e-3
  echo "stab: operating point vref $&vref_op V, transient $vref_tr V"
else
  echo "stab: the operating point is not the settled one (transient vref $vref_tr V); no figure"
  quit 1
end
ac dec 40 10 100Meg
let tv = -v(ngo)/v(ng)
set tvplot = $curplot
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 40 10 100Meg
let iv = i(vinj)
let ti = iv/(1-iv)
let tt = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let gdb = db(tt)
let ph = 180/pi*cph(tt)
meas ac gdc_db find gdb at=10
meas ac fu_hz when gdb=0
meas ac phu find ph when gdb=0
let pm_deg = 180 + phu
print pm_deg
meas ac g180_db find gdb when ph=-180
.endc
.end
