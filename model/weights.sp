capacitor DAC weights and top-plate capacitance for the model

* supplies; each half has its own reference source so that one half at a time carries the AC signal
vsupply vdd 0 {vdd}
vreference_p vref_p 0 {vref} ac 0
vreference_n vref_n 0 {vref} ac 0

* bit codes through kit buffers, all bottom plates at vss until the loop sets one to vref
vcodep0 codep0 0 {vdd}
vcodep1 codep1 0 {vdd}
vcodep2 codep2 0 {vdd}
vcodep3 codep3 0 {vdd}
vcodep4 codep4 0 {vdd}
vcodep5 codep5 0 {vdd}
vcodep6 codep6 0 {vdd}
vcodep7 codep7 0 {vdd}
vcodep8 codep8 0 {vdd}
vcoden0 coden0 0 {vdd}
vcoden1 coden1 0 {vdd}
vcoden2 coden2 0 {vdd}
vcoden3 coden3 0 {vdd}
vcoden4 coden4 0 {vdd}
vcoden5 coden5 0 {vdd}
vcoden6 coden6 0 {vdd}
vcoden7 coden7 0 {vdd}
vcoden8 coden8 0 {vdd}
xbufferp0 bp0 codep0 vdd 0 sg13g2_buf_1
xbufferp1 bp1 codep1 vdd 0 sg13g2_buf_1
xbufferp2 bp2 codep2 vdd 0 sg13g2_buf_1
xbufferp3 bp3 codep3 vdd 0 sg13g2_buf_1
xbufferp4 bp4 codep4 vdd 0 sg13g2_buf_1
xbufferp5 bp5 codep5 vdd 0 sg13g2_buf_1
xbufferp6 bp6 codep6 vdd 0 sg13g2_buf_1
xbufferp7 bp7 codep7 vdd 0 sg13g2_buf_1
xbufferp8 bp8 codep8 vdd 0 sg13g2_buf_1
xbuffern0 bn0 coden0 vdd 0 sg13g2_buf_1
xbuffern1 bn1 coden1 vdd 0 sg13g2_buf_1
xbuffern2 bn2 coden2 vdd 0 sg13g2_buf_1
xbuffern3 bn3 coden3 vdd 0 sg13g2_buf_1
xbuffern4 bn4 coden4 vdd 0 sg13g2_buf_1
xbuffern5 bn5 coden5 vdd 0 sg13g2_buf_1
xbuffern6 bn6 coden6 vdd 0 sg13g2_buf_1
xbuffern7 bn7 coden7 vdd 0 sg13g2_buf_1
xbuffern8 bn8 coden8 vdd 0 sg13g2_buf_1

* both DAC halves with their open sampling switches, the input at vcm through 1 kOhm
vcommon common_source 0 {vcm}
rcommon_p common_source common_p 1k
rcommon_n common_source common_n 1k
xdacp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vref_p 0 cdac_half
xdacn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 vref_n 0 cdac_half
xswitchp common_p topp 0 vdd 0 bootstrap_switch
xswitchn common_n topn 0 vdd 0 bootstrap_switch

* Hold each floating top plate at half of vcm, the middle of the common modes of a
* conversion, through 1 GOhm. At 10 kHz its admittance is over 1000 times below
* that of the plate, so it moves the magnitudes read below by under 1 ppm.
vhold hold 0 {vcm/2}
rholdp hold topp 1g
rholdn hold topn 1g

* test current into a top plate, off until the loop turns it on
itestp 0 topp dc 0 ac 0
itestn 0 topn dc 0 ac 0

* comparator in its reset phase on both top plates, trim at code zero, outputs into kit buffers
vclock clock 0 0
xcomparator topp topn clock outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 comparator
xdecision decision outp vdd 0 sg13g2_buf_1
xdummy decision_b outn vdd 0 sg13g2_buf_1

.option rshunt=1e12

.control
set num_threads=1
let frequency = 1e4
let omega = 2*pi*frequency

* supply level for the code sources, kept as a variable across plots
op
let supply = v(vdd)
set supply_level = "$&supply"
destroy

* Each bit's share of its half: the bit's bottom plate alone at vref carries a
* 1 V AC signal, and the top plate moves by the bit's capacitance over the
* whole capacitance of the top plate.
foreach half p n
  alter vreference_$half acmag=1
  let index = 0
  while index < 9
    alter vcode$half$&index dc=0
    ac lin 1 $&frequency $&frequency
    let share = mag(v(top$half))
    echo "share_$half$&index = $&share"
    destroy
    setplot const
    alter vcode$half$&index dc=$supply_level
    let index = index + 1
  end
  alter vreference_$half acmag=0
end

* whole capacitance of each top plate from a 1 A AC test current, bottom plates at vss
foreach half p n
  alter itest$half acmag=1
  ac lin 1 $&frequency $&frequency
  let capacitance = 1/(omega*mag(v(top$half)))
  echo "capacitance_$half = $&capacitance"
  destroy
  setplot const
  alter itest$half acmag=0
end
.endc

.end
