injsw_alone: the injection switch alone, transfer ratio of its two paths at 2.44 GHz

vdd vdd 0 {vdd}
esr sel_ref 0 vdd 0 1
esi sel_inj 0 vdd 0 0

* ANTENNA, MATCHED PIN
vant asrc 0 dc 0 ac 1
rant asrc ant 50
rterm ant 0 50

* LNA OUTPUTS
vop opsrc 0 dc 0.8 ac 0
rop opsrc outp 150
von onsrc 0 dc 0.8 ac 0 180
ron onsrc outn 150
cnp outp 0 100f
cnn outn 0 100f

* DETECTOR INPUT
* botla_det's input admittance at 2.44 GHz in the inject phase, tt (schematic): 110 fF and 112 uS a side
cdp inp_sw 0 110f
rdp inp_sw 0 8.9k
cdn inn_sw 0 110f
rdn inn_sw 0 8.9k

xsw ant outp outn sel_ref sel_inj inp_sw inn_sw vdd 0 botla_injsw

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let ref_mag = mag((v(inp_sw) - v(inn_sw)) / v(ant))
set refv = $&ref_mag

alter vant acmag = 0
alter vop acmag = 0.5
alter von acmag = 0.5
alter esr gain = 0
alter esi gain = 1
ac lin 1 2.44e9 2.44e9
let inj_mag = mag((v(inp_sw) - v(inn_sw)) / (v(outp) - v(outn)))
let ratio = $refv / inj_mag
echo "ref_mag = $refv"
echo "inj_mag = $&inj_mag"
echo "ratio = $&ratio"
.endc
.end
