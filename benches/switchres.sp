pemroflash input switch on-resistance over the input range
.param vin=0.85

vdd vdd 0 {vdd}

* input level, with 1 mV across each switch
vlevel in 0 {vin}
efollow ref 0 in 0 1
vdropn ref hn 1m
vdropp ref hp 1m
vdropc ref hc 1m

* the slice's switch as drawn: NMOS 3 um, PMOS 2 um, bulks on the rails, gates fully on
xsn in vdd hn 0 sg13_lv_nmos w=3u l=0.13u ng=1
xsp in 0 hp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcn in vdd hc 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcp in 0 hc vdd sg13_lv_pmos w=2u l=0.13u ng=1

.options reltol=1e-6 abstol=1e-15

.control
let levels = vector(5)*0.1 + 0.65
let ohms = vector(5)
let ohms_n = vector(5)
let ohms_p = vector(5)
let k = 0
while k < 5
  let level = levels[k]
  alter vlevel dc = $&level
  op
  let ohms[k] = 1m/abs(i(vdropc))
  let ohms_n[k] = 1m/abs(i(vdropn))
  let ohms_p[k] = 1m/abs(i(vdropp))
  destroy
  let k = k + 1
end

let worst_kohm = vecmax(ohms)/1e3
let r650_kohm = ohms[0]/1e3
let r750_kohm = ohms[1]/1e3
let r850_kohm = ohms[2]/1e3
let r950_kohm = ohms[3]/1e3
let r1050_kohm = ohms[4]/1e3
let nmos650_kohm = ohms_n[0]/1e3
let nmos1050_kohm = ohms_n[4]/1e3
let pmos650_kohm = ohms_p[0]/1e3
let pmos1050_kohm = ohms_p[4]/1e3
echo "r650_kohm = $&r650_kohm"
echo "r750_kohm = $&r750_kohm"
echo "r850_kohm = $&r850_kohm"
echo "r950_kohm = $&r950_kohm"
echo "r1050_kohm = $&r1050_kohm"
echo "nmos650_kohm = $&nmos650_kohm"
echo "nmos1050_kohm = $&nmos1050_kohm"
echo "pmos650_kohm = $&pmos650_kohm"
echo "pmos1050_kohm = $&pmos1050_kohm"
echo "worst_kohm = $&worst_kohm"
quit
.endc
.end
