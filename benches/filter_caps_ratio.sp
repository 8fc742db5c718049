filter_caps C2/C1 ratio from the plate currents

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/filter_caps.spice

.param vcm=0.6

* Hold every plate at vcm, drive one top plate at a time
* The bottom plates return through their own sources, so each current holds one capacitor alone.
vn3 n3 0 dc {vcm} ac 1
vn2 n2 0 dc {vcm} ac 0
vn1 n1 0 {vcm}
vc2_bottom c2_bottom 0 {vcm}
vvcm vcm 0 {vcm}

xcaps n1 n2 n3 c2_bottom vcm 0 filter_caps

.control
set num_threads=1
echo "filter_caps_ratio: C1 from n3 into n1, then C2 from n2 into c2_bottom, at 100 kHz"
ac lin 3 100k 300k
let c1_pf = imag(i(vn1)[0])/(2*pi*real(frequency[0]))*1e12
alter vn3 acmag=0
alter vn2 acmag=1
ac lin 3 100k 300k
let c2_pf = imag(i(vc2_bottom)[0])/(2*pi*real(frequency[0]))*1e12
let c1_pf = ac1.c1_pf
if c1_pf < 0.1 or c2_pf < 0.1
  echo "error: a capacitor reads under 0.1 pF, so a plate is open or the drive is reversed"
else
  let c2_c1 = c2_pf/c1_pf
  print c1_pf c2_pf c2_c1
end
.endc

.end
