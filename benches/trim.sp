* trim: the tester's search for the trim code at 27 C, then the falling window at that code
.include @HEADER@
.include @NETLIST@
.include @AFE@
@SEQUENCER@

* stimulus through 100 ohm, the monitor held on from 2 us, settle = 64
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcell cell 0 pwl(0 0 1u @CELL@)
Rcell cell vbat 100
Vclk clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
Rclk clk_s clk 100
Vhold hold_s 0 pwl(0 0 2.02u 0 2.025u {vdd})
Rhold hold_s hold 100
Vrst rst_s 0 pwl(0 0 1.2u 0 1.205u {vdd})
Rrst rst_s rst 100
Vlo lo 0 0
Xseq clk rst lo hold lo vdd lo lo lo lo lo lo flag on sel latch cap busy kosdip_seq_dig

* trim word of the settle code, rising with vdd
Vtrim4 trim4 0 pwl(0 0 1u {@WORDFOUR@*vdd})
Vtrim3 trim3 0 pwl(0 0 1u {@WORDTHREE@*vdd})
Vtrim2 trim2 0 pwl(0 0 1u {@WORDTWO@*vdd})
Vtrim1 trim1 0 pwl(0 0 1u {@WORDONE@*vdd})
Vtrim0 trim0 0 pwl(0 0 1u {@WORDZERO@*vdd})
Xafe vbat 0 vdd rst on sel latch cap flag flag_b trim4 trim3 trim2 trim1 trim0 kosdip_afe
.ic v(flag)=0 v(flag_b)={vdd}
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save @SAVE@
compose factor values @FACTORS@
let cell_level = @CELL@
let first_latch = @FIRSTLATCH@
let read_after = @READ@
let hold_count = @HOLD@
let below = @BELOW@
let last_code = @LAST@

* the search runs at 27 C whatever the corner; reset brings back the header's .temp
option temp=@SEARCHTEMP@

* cold settle at code 0, read before the first latch edge
stop when time > 68.8u
tran 250n 1m uic
let n = length(time) - 1
if vecmax(v(xafe.latch_h)) gt 0.3
  echo "trim: fail latch_h rose before the settle was read"
  wrdata failed.dat @SAVE@
  quit 1
end
let vdd_now = v(vdd)[n]
let t_now = time[n]
let vref_settle = v(xafe.vref)[n]
let vbat_now = v(vbat)[n]
let tap_a_now = v(xafe.tap_a)[n]
let tap_b_now = v(xafe.tap_b)[n]
echo "trim: settle time= $&t_now vref= $&vref_settle vbat= $&vbat_now tap_a= $&tap_a_now tap_b= $&tap_b_now"
if vref_settle lt 0.2 or vref_settle gt 0.8 or tap_a_now lt 0.1*vbat_now
  echo "trim: fail the reference or the divider is not up at the settle"
  wrdata failed.dat @SAVE@
  quit 1
end

* predicted code: the lowest whose falling trip, from the nominal weights, lies above the cell
let ratio_zero = tap_a_now/vbat_now
let predicted = last_code + 1
let c = last_code
while c ge 0
  let factor_c = factor[c]
  if vref_settle/(ratio_zero*factor_c) gt cell_level
    let predicted = c
  end
  let c = c - 1
end
let start = predicted - below
if start lt 0
  let start = 0
end
echo "trim: predict code= $&predicted start= $&start"

* search, one read 1.25 us after each latch edge (the flag is written by then)
* the word changes right after that read, 0.75 us ahead of the next decision
let code = 0
let held = 0
let found = -1
let j = 0
let level_4 = vdd_now
let level_3 = 0
let level_2 = 0
let level_1 = 0
let level_0 = 0
while found lt 0
  let t_read = first_latch + j*2u + read_after
  delete all
  stop when time > $&t_read
  resume
  let n = length(time) - 1
  let t_now = time[n]
  if t_now lt t_read - 1n
    echo "trim: fail the transient stopped at $&t_now s"
    wrdata failed.dat @SAVE@
    quit 1
  end
  let flagged = v(flag)[n] gt 0.5*vdd_now
  let vref_now = v(xafe.vref)[n]
  let vbat_now = v(vbat)[n]
  let tap_a_now = v(xafe.tap_a)[n]
  let tap_b_now = v(xafe.tap_b)[n]
  echo "trim: decision $&j time= $&t_now code= $&code flagged= $&flagged vref= $&vref_now vbat= $&vbat_now tap_a= $&tap_a_now tap_b= $&tap_b_now"
  let code_next = code
  if j eq 0
    if flagged
      echo "trim: fail the flag set at the settle code's first decision"
      wrdata failed.dat @SAVE@
      quit 1
    end
    let code_next = start
  else
    if flagged
      if code eq start
        echo "trim: fail the flag set at the jump's first code $&code"
        wrdata failed.dat @SAVE@
        quit 1
      end
      let found = code
    else
      let held = held + 1
      if held ge hold_count
        if code ge last_code
          echo "trim: fail no flag up to the last code"
          wrdata failed.dat @SAVE@
          quit 1
        end
        let code_next = code + 1
        let held = 0
      end
    end
  end

* new word, 50 ns edges from 20 ns ahead
* a source that moves at the instant of a pause stopped the transient at the bandgap's npn13G2
* units at slow_cold and fast_hot (timestep too small), so every move here starts 20 ns later
  if code_next ne code
    let code = code_next
    let b4 = floor(code/16)
    let rest = code - 16*b4
    let b3 = floor(rest/8)
    let rest = rest - 8*b3
    let b2 = floor(rest/4)
    let rest = rest - 4*b2
    let b1 = floor(rest/2)
    let b0 = rest - 2*b1
    let new_4 = vdd_now*(1 - b4)
    let new_3 = vdd_now*b3
    let new_2 = vdd_now*b2
    let new_1 = vdd_now*b1
    let new_0 = vdd_now*b0
    let t_from = t_now + 20n
    let t_edge = t_from + 50n
    alter @vtrim4[pwl] = [ 0 $&level_4 $&t_from $&level_4 $&t_edge $&new_4 ]
    alter @vtrim3[pwl] = [ 0 $&level_3 $&t_from $&level_3 $&t_edge $&new_3 ]
    alter @vtrim2[pwl] = [ 0 $&level_2 $&t_from $&level_2 $&t_edge $&new_2 ]
    alter @vtrim1[pwl] = [ 0 $&level_1 $&t_from $&level_1 $&t_edge $&new_1 ]
    alter @vtrim0[pwl] = [ 0 $&level_0 $&t_from $&level_0 $&t_edge $&new_0 ]
    let level_4 = new_4
    let level_3 = new_3
    let level_2 = new_2
    let level_1 = new_1
    let level_0 = new_0
  end
  let j = j + 1
end

* check from cold: a set in hold mode can come from the tap's recovery after a code change (a
* carry opens groups whose nodes start at the shorted level, so the tap dips for microseconds)
* and it sticks, since sel then takes tap B; so hold drops, rst_n clears the flag, and hold rises
* again 8 us later, a settle of 64 at the code; a set within @HOLD@ decisions confirms the code,
* none moves it one up, the word changing while the monitor is off
let checked = 0
let k = 0
let latch_last = 0
while checked eq 0
  let k = k + 1
  if k gt 3
    echo "trim: fail no code confirmed from cold in three tries"
    wrdata failed.dat @SAVE@
    quit 1
  end
  let t_from = t_now + 20n
  let t_drop = t_from + 5n
  let t_rst = t_from + 4u
  let t_rst_end = t_rst + 5n
  let t_up = (floor(t_now/1u) + 8)*1u + 20n
  let t_up_end = t_up + 5n
  alter @vhold[pwl] = [ 0 $&vdd_now $&t_from $&vdd_now $&t_drop 0 $&t_up 0 $&t_up_end $&vdd_now ]
  let t_rst_up = t_rst_end + 1u
  let t_rst_up_end = t_rst_up + 5n
  alter @vrst[pwl] = [ 0 $&vdd_now $&t_rst $&vdd_now $&t_rst_end 0 $&t_rst_up 0 $&t_rst_up_end $&vdd_now ]
  if found lt 0
    let code = code + 1
    if code gt last_code
      echo "trim: fail no code confirmed up to the last code"
      wrdata failed.dat @SAVE@
      quit 1
    end
    let b4 = floor(code/16)
    let rest = code - 16*b4
    let b3 = floor(rest/8)
    let rest = rest - 8*b3
    let b2 = floor(rest/4)
    let rest = rest - 4*b2
    let b1 = floor(rest/2)
    let b0 = rest - 2*b1
    let new_4 = vdd_now*(1 - b4)
    let new_3 = vdd_now*b3
    let new_2 = vdd_now*b2
    let new_1 = vdd_now*b1
    let new_0 = vdd_now*b0
    let t_word = t_rst_end + 20n
    let t_edge = t_word + 50n
    alter @vtrim4[pwl] = [ 0 $&level_4 $&t_word $&level_4 $&t_edge $&new_4 ]
    alter @vtrim3[pwl] = [ 0 $&level_3 $&t_word $&level_3 $&t_edge $&new_3 ]
    alter @vtrim2[pwl] = [ 0 $&level_2 $&t_word $&level_2 $&t_edge $&new_2 ]
    alter @vtrim1[pwl] = [ 0 $&level_1 $&t_word $&level_1 $&t_edge $&new_1 ]
    alter @vtrim0[pwl] = [ 0 $&level_0 $&t_word $&level_0 $&t_edge $&new_0 ]
    let level_4 = new_4
    let level_3 = new_3
    let level_2 = new_2
    let level_1 = new_1
    let level_0 = new_0
  end
  let found = -1
* the first latch edge after the restart, found in the table: its delay from hold depends on
* where the reset left the sequencer's count
  let t_look = t_up + 69.5u
  delete all
  stop when time > $&t_look
  resume
  let half = 0.5*v(xafe.vbat_sw)[length(time) - 1]
  meas tran latch_cold when v(xafe.latch_h)=$&half rise=1 from=$&t_up
  if latch_cold lt t_up + 60u
    echo "trim: fail no latch edge from 60 us after the restart"
    wrdata failed.dat @SAVE@
    quit 1
  end
  let m = 0
  while m lt hold_count
    let latch_at = latch_cold + m*2u
    let t_read = latch_at + read_after
    if t_read gt time[length(time) - 1]
      delete all
      stop when time > $&t_read
      resume
    end
    let t_now = time[length(time) - 1]
    if t_now lt t_read - 1n
      echo "trim: fail the transient stopped at $&t_now s"
      wrdata failed.dat @SAVE@
      quit 1
    end
    meas tran flag_at find v(flag) at=$&t_read
    meas tran vref_now find v(xafe.vref) at=$&t_read
    meas tran vbat_now find v(vbat) at=$&t_read
    meas tran tap_a_now find v(xafe.tap_a) at=$&t_read
    meas tran tap_b_now find v(xafe.tap_b) at=$&t_read
    let flagged = flag_at gt 0.5*vdd_now
    echo "trim: cold $&k time= $&t_read latch= $&latch_at code= $&code flagged= $&flagged vref= $&vref_now vbat= $&vbat_now tap_a= $&tap_a_now tap_b= $&tap_b_now"
    if flagged
      let found = code
      let checked = 1
      let latch_last = latch_at
      let m = hold_count
    end
    let m = m + 1
  end
  let t_now = time[length(time) - 1]
end
echo "trim: found code= $&found time= $&t_now vref= $&vref_now vbat= $&vbat_now tap_a= $&tap_a_now tap_b= $&tap_b_now"

* the latch kicks vref after sel has moved, so the predictions at the found code take the
* settle's vref
let pred_found = vref_settle*vbat_now/tap_a_now
let pred_rise = vref_settle*vbat_now/tap_b_now
let centre = @TARGET@

if @SECOND@
* second run of the same sample at the corner's own temperature, the found code from time 0
  wrdata search.dat @SAVE@
  set pred_found_text = "$&pred_found"
  echo "trim: reset"
  delete all
  reset
  save @SAVE@
  let t_edge = 1u
  alter @vtrim4[pwl] = [ 0 0 $&t_edge $&level_4 ]
  alter @vtrim3[pwl] = [ 0 0 $&t_edge $&level_3 ]
  alter @vtrim2[pwl] = [ 0 0 $&t_edge $&level_2 ]
  alter @vtrim1[pwl] = [ 0 0 $&t_edge $&level_1 ]
  alter @vtrim0[pwl] = [ 0 0 $&t_edge $&level_0 ]
  alter @vcell[pwl] = [ 0 0 1u @HIGH@ ]
  stop when time > 68.8u
  tran 250n 1m uic
  let n = length(time) - 1
  if vecmax(v(xafe.latch_h)) gt 0.3
    echo "trim: fail latch_h rose before the second settle was read"
    wrdata failed.dat @SAVE@
    quit 1
  end
  let vdd_now = v(vdd)[n]
  let t_now = time[n]
  let vref_now = v(xafe.vref)[n]
  let vbat_now = v(vbat)[n]
  let tap_a_now = v(xafe.tap_a)[n]
  let tap_b_now = v(xafe.tap_b)[n]
  echo "trim: corner time= $&t_now vref= $&vref_now vbat= $&vbat_now tap_a= $&tap_a_now tap_b= $&tap_b_now"
  let centre = @TARGET@ + vref_now*vbat_now/tap_a_now - $pred_found_text

* first decision at the high cell
  let t_read = first_latch + read_after
  delete all
  stop when time > $&t_read
  resume
  let n = length(time) - 1
  let t_now = time[n]
  if t_now lt t_read - 1n
    echo "trim: fail the transient stopped at $&t_now s"
    wrdata failed.dat @SAVE@
    quit 1
  end
  let flagged = v(flag)[n] gt 0.5*vdd_now
  echo "trim: clear 0 time= $&t_now flagged= $&flagged"
  if flagged
    echo "trim: fail the flag set at the second run's first decision"
    wrdata failed.dat @SAVE@
    quit 1
  end
  let v_now = @HIGH@
  let latch_now = first_latch
else
* the flag clears @CLEARMV@ mV above the predicted rising trip; the cell gets there in 4 us,
* because a faster move lifts vref by several mV for some microseconds
  let v_now = pred_rise + @CLEARMV@m
  if v_now gt @HIGH@
    let v_now = @HIGH@
  end
  let t_from = t_now + 20n
  let t_high = t_from + 4u
  alter @vcell[pwl] = [ 0 $&cell_level $&t_from $&cell_level $&t_high $&v_now ]
  let latch_now = latch_last
  let k = 0
  let flagged = 1
  while flagged
    let k = k + 1
    if k gt @CLEARS@
      echo "trim: fail the flag did not clear"
      wrdata failed.dat @SAVE@
      quit 1
    end
    let t_read = latch_now + k*2u + read_after
    delete all
    stop when time > $&t_read
    resume
    let n = length(time) - 1
    let t_now = time[n]
    if t_now lt t_read - 1n
      echo "trim: fail the transient stopped at $&t_now s"
      wrdata failed.dat @SAVE@
      quit 1
    end
    let flagged = v(flag)[n] gt 0.5*vdd_now
    echo "trim: clear $&k time= $&t_now flagged= $&flagged"
  end
  let latch_now = latch_now + k*2u
end

* falling window about the centre: the trip at 27 C lies within half a step of it, and at
* 0 and 70 C it moves with vref over tap A
* the cell slows down on its way to the window's top (vref rings after a supply move), then
* @FASTMV@ mV a decision to the knee, @SLOWMV@ mV a decision (times the ramp scale) to the floor
* and @FASTMV@ mV a decision to the bottom
let t_1 = t_now + 5u
let v_1 = centre + 60m
let t_2 = t_now + 10u
let v_2 = centre + 27m
let t_top = latch_now + @APPROACH@*2u
let v_top = centre + @TOPMV@m
let v_knee = centre + @KNEEMV@m
let v_floor = centre + @FLOORMV@m
let v_bottom = centre + @BOTTOMMV@m
let t_knee = t_top + (v_top - v_knee)/@FASTMV@m*2u
let t_floor = t_knee + (v_knee - v_floor)/(@SLOWMV@m*@SCALE@)*2u
let t_bottom = t_floor + (v_floor - v_bottom)/(@FASTMV@m*@SCALE@)*2u
let t_end = t_bottom + 2.5u
echo "trim: window start= $&t_top centre= $&centre top= $&v_top"
delete all
stop when v(flag) > 0.6
stop when time > $&t_end
let t_from = t_now + 20n
alter @vcell[pwl] = [ 0 $&v_now $&t_from $&v_now $&t_1 $&v_1 $&t_2 $&v_2 $&t_top $&v_top $&t_knee $&v_knee $&t_floor $&v_floor $&t_bottom $&v_bottom ]
resume

* finish the decision that toggled
let n = length(time) - 1
let t_read = time[n]
if v(flag)[n] lt 0.6 and t_read lt t_end - 1n
  echo "trim: fail the transient stopped at $&t_read s"
  wrdata failed.dat @SAVE@
  quit 1
end
let t_read = t_read + 1.5u
delete all
stop when time > $&t_read
resume
let n = length(time) - 1
let t_now = time[n]
if t_now lt t_read - 1n
  echo "trim: fail the transient stopped at $&t_now s"
  wrdata failed.dat @SAVE@
  quit 1
end
wrdata @TABLE@ @SAVE@
echo "trim: done"
.endc
.end
