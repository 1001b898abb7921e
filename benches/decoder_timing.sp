decoder timing bench: word-line delays, precharge gap, address hold and set-up
.include spice/decoder.sp

* TIMING
* One access a cycle, through the address sequence below. Transitions 1 to 10 move A
* a time hold after the preceding CLK fall, and transitions 11 to 19 a time setup
* before the next CLK rise, so each run tests both. The skews take out the difference
* between the address and clock buffer delays, so hold and setup apply at the
* decoder pins.
.param high = 4n low = 8n period = {high + low} edge = 100p
.param hold = 3n setup = 3n skew_fall = 0 skew_rise = 0
.func change(k) {k <= 10 ? k*period + hold - skew_fall : low + k*period - setup + skew_rise}
.csparam vdd = {vdd}
.csparam low = {low}
.csparam period = {period}

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCK
vclk clk_source 0 pulse(0 {vdd} {low} {edge} {edge} {high - edge} {period})
xbufclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* ADDRESS
* Sequence 0 4 0 15 0 1 0 5 10 5 0, then 4 0 15 0 1 0 5 10 5
va0 a0_source 0 pwl(0 0 {change(3)} 0 {change(3)+edge} {vdd} {change(4)} {vdd}
+ {change(4)+edge} 0 {change(5)} 0 {change(5)+edge} {vdd} {change(6)} {vdd} {change(6)+edge} 0
+ {change(7)} 0 {change(7)+edge} {vdd} {change(8)} {vdd} {change(8)+edge} 0 {change(9)} 0
+ {change(9)+edge} {vdd} {change(10)} {vdd} {change(10)+edge} 0 {change(13)} 0
+ {change(13)+edge} {vdd} {change(14)} {vdd} {change(14)+edge} 0 {change(15)} 0
+ {change(15)+edge} {vdd} {change(16)} {vdd} {change(16)+edge} 0 {change(17)} 0
+ {change(17)+edge} {vdd} {change(18)} {vdd} {change(18)+edge} 0 {change(19)} 0
+ {change(19)+edge} {vdd})
va1 a1_source 0 pwl(0 0 {change(3)} 0 {change(3)+edge} {vdd} {change(4)} {vdd}
+ {change(4)+edge} 0 {change(8)} 0 {change(8)+edge} {vdd} {change(9)} {vdd} {change(9)+edge} 0
+ {change(13)} 0 {change(13)+edge} {vdd} {change(14)} {vdd} {change(14)+edge} 0 {change(18)} 0
+ {change(18)+edge} {vdd} {change(19)} {vdd} {change(19)+edge} 0)
va2 a2_source 0 pwl(0 0 {change(1)} 0 {change(1)+edge} {vdd} {change(2)} {vdd}
+ {change(2)+edge} 0 {change(3)} 0 {change(3)+edge} {vdd} {change(4)} {vdd} {change(4)+edge} 0
+ {change(7)} 0 {change(7)+edge} {vdd} {change(8)} {vdd} {change(8)+edge} 0 {change(9)} 0
+ {change(9)+edge} {vdd} {change(10)} {vdd} {change(10)+edge} 0 {change(11)} 0
+ {change(11)+edge} {vdd} {change(12)} {vdd} {change(12)+edge} 0 {change(13)} 0
+ {change(13)+edge} {vdd} {change(14)} {vdd} {change(14)+edge} 0 {change(17)} 0
+ {change(17)+edge} {vdd} {change(18)} {vdd} {change(18)+edge} 0 {change(19)} 0
+ {change(19)+edge} {vdd})
va3 a3_source 0 pwl(0 0 {change(3)} 0 {change(3)+edge} {vdd} {change(4)} {vdd}
+ {change(4)+edge} 0 {change(8)} 0 {change(8)+edge} {vdd} {change(9)} {vdd} {change(9)+edge} 0
+ {change(13)} 0 {change(13)+edge} {vdd} {change(14)} {vdd} {change(14)+edge} 0 {change(18)} 0
+ {change(18)+edge} {vdd} {change(19)} {vdd} {change(19)+edge} 0)
xbufa0 a0_source 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xbufa1 a1_source 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xbufa2 a2_source 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xbufa3 a3_source 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2

* DECODER
* Writes only, so SAE stays low and the word lines follow CLK
vwe we 0 {vdd}
xdec a0 a1 a2 a3 clk we 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dwl pre_n vdd 0 decoder

* WORD-LINE LOADS
.subckt word_line_load wl vss
* access gates of the 32 cells on the row, sized as in bitcell.sp
xgate0 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate1 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate2 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate3 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate4 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate5 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate6 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate7 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate8 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate9 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate10 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate11 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate12 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate13 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate14 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate15 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate16 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate17 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate18 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate19 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate20 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate21 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate22 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate23 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate24 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate25 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate26 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate27 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate28 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate29 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate30 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgate31 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
cwire wl vss 6f
.ends word_line_load

xload0 wl0 0 word_line_load
xload1 wl1 0 word_line_load
xload2 wl2 0 word_line_load
xload3 wl3 0 word_line_load
xload4 wl4 0 word_line_load
xload5 wl5 0 word_line_load
xload6 wl6 0 word_line_load
xload7 wl7 0 word_line_load
xload8 wl8 0 word_line_load
xload9 wl9 0 word_line_load
xload10 wl10 0 word_line_load
xload11 wl11 0 word_line_load
xload12 wl12 0 word_line_load
xload13 wl13 0 word_line_load
xload14 wl14 0 word_line_load
xload15 wl15 0 word_line_load

* PRECHARGE LOAD
* precharge and equaliser gates of 16 columns, sized as in precharge_write.sp, and
* 51 um of wire across them
.subckt precharge_column pre_n vdd
xpbl vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpblb vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpeq vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends precharge_column

xpre0 pre_n vdd precharge_column
xpre1 pre_n vdd precharge_column
xpre2 pre_n vdd precharge_column
xpre3 pre_n vdd precharge_column
xpre4 pre_n vdd precharge_column
xpre5 pre_n vdd precharge_column
xpre6 pre_n vdd precharge_column
xpre7 pre_n vdd precharge_column
xpre8 pre_n vdd precharge_column
xpre9 pre_n vdd precharge_column
xpre10 pre_n vdd precharge_column
xpre11 pre_n vdd precharge_column
xpre12 pre_n vdd precharge_column
xpre13 pre_n vdd precharge_column
xpre14 pre_n vdd precharge_column
xpre15 pre_n vdd precharge_column
cwpre pre_n 0 6f

* CLOCK LOAD
* the two clocked write-driver gates of each column, sized as in precharge_write.sp,
* and the CLK wire of the top level
.subckt clock_column clk vss
xnclk0 vss clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnclk1 vss clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends clock_column

xclk0 clk 0 clock_column
xclk1 clk 0 clock_column
xclk2 clk 0 clock_column
xclk3 clk 0 clock_column
xclk4 clk 0 clock_column
xclk5 clk 0 clock_column
xclk6 clk 0 clock_column
xclk7 clk 0 clock_column
xclk8 clk 0 clock_column
xclk9 clk 0 clock_column
xclk10 clk 0 clock_column
xclk11 clk 0 clock_column
xclk12 clk 0 clock_column
xclk13 clk 0 clock_column
xclk14 clk 0 clock_column
xclk15 clk 0 clock_column
cwclk clk 0 10f

.options klu

.control
set num_threads=1
compose sequence values 0 4 0 15 0 1 0 5 10 5 0 4 0 15 0 1 0 5 10 5
let tstop = low + 20*period
let half = vdd/2
let off_level = 0.2*vdd
let precharge_level = 0.8*vdd
let glitch_limit = 0.1*vdd
save v(clk_source) v(clk) v(pre_n) v(a0_source) v(a0) v(a2_source) v(a2)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

* REFERENCE RUN
* ngspice now and then stops with "timestep too small" at a clock edge, so a run
* that ends early is repeated once with a different maximum step, here and in the sweep.
tran 20p $&tstop
let reached = time[length(time)-1]
if reached < tstop - 1p
  echo note: run stopped at $&reached s, repeated with a 17 ps maximum step
  destroy $curplot
  tran 20p $&tstop 0 17p
  let reached = time[length(time)-1]
end
if reached < tstop - 1p
  echo run_failed = 1
  quit
end

* BUFFER SKEWS
meas tran clock_rise_delay trig v(clk_source) val=$&half rise=1 targ v(clk) val=$&half rise=1
meas tran clock_fall_delay trig v(clk_source) val=$&half fall=1 targ v(clk) val=$&half fall=1
meas tran a2_rise_delay trig v(a2_source) val=$&half rise=1 targ v(a2) val=$&half rise=1
meas tran a2_fall_delay trig v(a2_source) val=$&half fall=1 targ v(a2) val=$&half fall=1
meas tran a0_rise_delay trig v(a0_source) val=$&half rise=1 targ v(a0) val=$&half rise=1
meas tran a0_fall_delay trig v(a0_source) val=$&half fall=1 targ v(a0) val=$&half fall=1
let address_delay = (a2_rise_delay + a2_fall_delay + a0_rise_delay + a0_fall_delay)/4
let skew_fall = address_delay - clock_fall_delay
let skew_rise = clock_rise_delay - address_delay
alterparam skew_fall = $&skew_fall
alterparam skew_rise = $&skew_rise

* WORD-LINE DELAYS
* The worst of the 20 accesses
let worst_rise = 0
let worst_off = 0
let worst_gap = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let word = sequence[$k]
  let start = low + $k*period - 1n
  let stop = ($k + 1)*period - 1n
  meas tran wl_rise trig v(clk) val=$&half rise=1 td=$&start
+ targ v(wl$&word) val=$&half rise=1 td=$&start
  meas tran wl_off trig v(clk) val=$&half fall=1 td=$&stop
+ targ v(wl$&word) val=$&off_level fall=1 td=$&stop
  meas tran wl_gap trig v(wl$&word) val=$&off_level fall=1 td=$&stop
+ targ v(pre_n) val=$&precharge_level fall=1 td=$&stop
  if wl_rise > worst_rise
    let worst_rise = wl_rise
  end
  if wl_off > worst_off
    let worst_off = wl_off
  end
  if wl_gap < worst_gap
    let worst_gap = wl_gap
  end
end
let worst_rise = worst_rise*1e9
let worst_off = worst_off*1e9
let worst_gap = worst_gap*1e9
let skew_fall = skew_fall*1e12
let skew_rise = skew_rise*1e12
echo "address_skew_fall_ps = $&skew_fall"
echo "address_skew_rise_ps = $&skew_rise"
echo "wl_rise_ns = $&worst_rise"
echo "wl_off_ns = $&worst_off"
echo "precharge_gap_ns = $&worst_gap"
destroy $curplot

* SWEEP
* One step sets both hold and set-up, in steps of 0.25 ns from -0.25 ns. The sweep
* stops after four clean steps in a row, because the race only narrows from there.
set hold_need = 99
set setup_need = 99
set passes = 0
foreach step -1 0 1 2 3 4 5 6 7 8 9 10 11 12
  let value = $step*250p
  alterparam hold = $&value
  alterparam setup = $&value
  reset
  tran 20p $&tstop
  let reached = time[length(time)-1]
  if reached < tstop - 1p
    echo note: run stopped at $&reached s, repeated with a 17 ps maximum step
    destroy $curplot
    tran 20p $&tstop 0 17p
    let reached = time[length(time)-1]
  end
  if reached < tstop - 1p
    echo run_failed = 1
    quit
  end

  let value_ns = $step*0.25

* GLITCHES
* Windows run from each CLK edge to the next. The word accessed before the window
* and the one accessed in it are left out, so every other line is unaddressed.
  let hold_peak = 0
  let setup_peak = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    if $k > 0
      let previous = sequence[$k - 1]
      let mask = (time ge $k*period) * (time le low + $k*period)
      foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        if $line <> $&previous
          let peak = vecmax(v(wl$line)*mask)
          if $k <= 10
            if peak > hold_peak
              let hold_peak = peak
            end
          else
            if peak > setup_peak
              let setup_peak = peak
            end
          end
        end
      end
    end
    if $k < 20
      let word = sequence[$k]
      let mask = (time ge low + $k*period) * (time le ($k + 1)*period)
      foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        if $line <> $&word
          let peak = vecmax(v(wl$line)*mask)
          if $k <= 10
            if peak > hold_peak
              let hold_peak = peak
            end
          else
            if peak > setup_peak
              let setup_peak = peak
            end
          end
        end
      end
    end
  end
* A figure's name takes no minus sign, so the first step is named m250ps
  if $step < 0
    echo "glitch_hold_m250ps = $&hold_peak"
    echo "glitch_setup_m250ps = $&setup_peak"
  else
    let ps = $step*250
    echo "glitch_hold_{$&ps}ps = $&hold_peak"
    echo "glitch_setup_{$&ps}ps = $&setup_peak"
  end

* REQUIRED HOLD AND SET-UP
* The smallest step from which every larger step passes
  if hold_peak < glitch_limit
    if $hold_need > 90
      set hold_need = "$&value_ns"
    end
  else
    set hold_need = 99
  end
  if setup_peak < glitch_limit
    if $setup_need > 90
      set setup_need = "$&value_ns"
    end
  else
    set setup_need = 99
  end
  if hold_peak < glitch_limit
    if setup_peak < glitch_limit
      let passes = $passes + 1
      set passes = "$&passes"
    else
      set passes = 0
    end
  else
    set passes = 0
  end
  destroy $curplot
  if $passes >= 4
    break
  end
end

* 99 stands for a hold or set-up that the sweep never met
echo "hold_ns = $hold_need"
echo "setup_ns = $setup_need"
.endc

.end
