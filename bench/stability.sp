* =============================================================================
* stability.sp  --  phase margin of the SUM regulation loop
* =============================================================================

* The loop is broken by Middlebrook voltage injection in series with the OTA's
* VSUM input. Both OTA inputs are gates, so the return ratio is
* -v(SUM) / (v(SUM) - v(VSUM pin)), as for a break at the SUM input.

* ---------------------------------------------------------------------------
* Corner-dependent bias
* ---------------------------------------------------------------------------
* Each corner has its own supply, so the supply selects the LSB and reference
* current that the trimmed reference gives at that corner's temperature.
.param kref = {vdd < 1.1 ? 0.76 : (vdd > 1.3 ? 1.38 : 1.0)}
.param ilsb = {50n*kref}
.param icb  = {250n*kref}

vdd vdd 0 {vdd}
vld vld 0 0.6

* ---------------------------------------------------------------------------
* Code current source: master of 40 units under cascodes, code units to SUM
* ---------------------------------------------------------------------------
.subckt codesource vdd vbpc sum code=1 ilsb=50n
ibm    vbp 0 {40*ilsb}
xmu    xm  vbp  vdd vdd sg13_lv_pmos w=0.72u l=8.6u m=40
xmc    vbp vbpc xm  vdd sg13_lv_pmos w=1u    l=0.8u m=40
xon    xo  vbp  vdd vdd sg13_lv_pmos w=0.72u l=8.6u m={code}
xonc   do  vbpc xo  vdd sg13_lv_pmos w=1u    l=0.8u m={code}
xsw    sum 0    do  vdd sg13_lv_pmos w=2u    l=0.13u
* one off unit stays in at full scale to keep the dump path defined
xoff   xf  vbp  vdd vdd sg13_lv_pmos w=0.72u l=8.6u m={max(127-code,1)}
xoffc  df  vbpc xf  vdd sg13_lv_pmos w=1u    l=0.8u m={max(127-code,1)}
xswoff sum vdd  df  vdd sg13_lv_pmos w=14u   l=0.13u
xdump  0   0    df  vdd sg13_lv_pmos w=14u   l=0.13u
xcw    sum 0    cap_cmim w=7u l=7u
.ends

* ---------------------------------------------------------------------------
* One loop: reference stand-in, cascode_bias, output_mirror, loads
* ---------------------------------------------------------------------------
.subckt loop vdd vld sum vsumo code=1 ilsb=50n icb=250n
ir     vdd nr {4*icb}
xnr    nr  nr  0 0 sg13_lv_nmos w=2u l=16u m=4
xncb   ncb nr  0 0 sg13_lv_nmos w=2u l=16u m=1
xcb    vdd 0 ncb vbpc vbnc vsum ibota cascode_bias
vinj   vsumo vsum dc 0 ac 1
xom    vdd 0 sum vbnc vsumo ibota bra brb output_mirror
xsrc   vdd vbpc sum codesource code={code} ilsb={ilsb}
xra    bra vld 0 rhigh w=1u l=7.4u m=1 b=0
xrb    brb vld 0 rhigh w=1u l=7.4u m=1 b=0
.ends

xlow  vdd vld suml vsuml loop code=1   ilsb={ilsb} icb={icb}
xhigh vdd vld sumh vsumh loop code=127 ilsb={ilsb} icb={icb}

.nodeset v(suml)=0.4 v(sumh)=0.4

.control
set num_threads=1
op
ac dec 40 1 100meg

* ---------------------------------------------------------------------------
* Return ratio at codes 1 and 127
* ---------------------------------------------------------------------------
let tl  = -v(suml)/(v(suml)-v(vsuml))
let th  = -v(sumh)/(v(sumh)-v(vsumh))
let ml  = db(tl)
let mh  = db(th)
let pl  = 180/pi*cph(tl)
let ph  = 180/pi*cph(th)
meas ac gain_low  find ml at=10
meas ac gain_high find mh at=10
meas ac ang_low  find pl when ml=0 fall=1
meas ac ang_high find ph when mh=0 fall=1
meas ac fc_low   when ml=0 fall=1
meas ac fc_high  when mh=0 fall=1
let pm_low  = 180+ang_low
let pm_high = 180+ang_high

* A loop with too little gain at low frequency is dead or railed, and its
* crossing would give a margin that means nothing.
if gain_low < 20 or gain_high < 20
  echo "stability: low-frequency loop gain under 20 dB, no figure"
  quit 1
end

let pm = pm_low
if pm_high < pm_low
  let pm = pm_high
end
echo "loop_gain_code1_db = $&gain_low"
echo "loop_gain_code127_db = $&gain_high"
echo "crossover_code1_hz = $&fc_low"
echo "crossover_code127_hz = $&fc_high"
echo "phase_margin_code1_deg = $&pm_low"
echo "phase_margin_code127_deg = $&pm_high"
echo "phase_margin_deg = $&pm"
.endc
.end
