injsw_ratio: transfer ratio of the gain test's two paths at the detector gates, 2.44 GHz (DR6)
* The injection switch with the detector and the comparator behind it, as in the chain.
* Reference path (sel_ref = 1): antenna pin -> detector gates; inject path (sel_inj = 1): the
* LNA outputs through the 5:1 cap_cmim dividers -> detector gates. The figure of each path is
* the differential signal-gate voltage v(gs1) - v(gs2) of botla_det over its input:
*   ref_mag = |v(gs1) - v(gs2)| / |v(ant)|          (sel_ref = 1, sel_inj = 0)
*   inj_mag = |v(gs1) - v(gs2)| / |v(outp) - v(outn)| (sel_ref = 0, sel_inj = 1)
*   ratio   = ref_mag / inj_mag                       (target 5.00 +- 2%)
* Parasitics, switch resistance and the detector's input network are all in both paths.
* Stand-ins: antenna = 50 ohm source into the pin, pin terminated by 50 ohm (the matched chain
* input); LNA outputs = 0.8 V DC through 150 ohm each; ibdet = a 20 uA NMOS-mirror sink (the
* bias block's output). Control inputs are DC levels for AC, as the sequencer holds them.

vdd vdd 0 {vdd}
* ibdet stand-in: 20 uA into an NMOS mirror, whose drain sinks from the detector
iref vdd nref 20u
xnr nref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xns ibdet nref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* control levels: detector on, zero phase (memory diode-connected, defines the DC point), hold tracking
een en 0 vdd 0 1
ezr zero 0 vdd 0 1
vhl hold 0 0
vck clk 0 0
* path selects: gain 1 = vdd, gain 0 = vss (altered between the two analyses)
esr sel_ref 0 vdd 0 1
esi sel_inj 0 vdd 0 0

* antenna: 50 ohm source, pin terminated by 50 ohm
vant asrc 0 dc 0 ac 1
rant asrc ant 50
rterm ant 0 50
* LNA outputs: 0.8 V DC through 150 ohm, antiphase AC
vop opsrc 0 dc 0.8 ac 0
rop opsrc outp 150
von onsrc 0 dc 0.8 ac 0 180
ron onsrc outn 150
* next stage on each LNA output (the specified 100 fF)
cnp outp 0 100f
cnn outn 0 100f

xsw ant outp outn sel_ref sel_inj inp_sw inn_sw vdd 0 botla_injsw
xdet inp_sw inn_sw en zero hold vdet vhold ibdet vdd 0 botla_det
xcmp vdet vhold clk en cmp vdd 0 botla_comp
* comparator output: the sequencer's flip-flop input (estimate)
ccmp cmp 0 5f

.control
set num_threads=1
save v(ant) v(outp) v(outn) v(xdet.gs1) v(xdet.gs2)
* reference path
ac lin 1 2.44e9 2.44e9
let ref_mag = mag((v(xdet.gs1) - v(xdet.gs2)) / v(ant))
echo "ref_mag = $&ref_mag"
set refv = $&ref_mag
* inject path
alter vant acmag = 0
alter vop acmag = 0.5
alter von acmag = 0.5
alter esr gain = 0
alter esi gain = 1
ac lin 1 2.44e9 2.44e9
let inj_mag = mag((v(xdet.gs1) - v(xdet.gs2)) / (v(outp) - v(outn)))
echo "inj_mag = $&inj_mag"
let ratio = $refv / inj_mag
echo "ratio = $&ratio"
.endc
.end
