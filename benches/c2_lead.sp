C2 lead resistance at the code-8 current

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../spice/c2_lead.spice

.param vdd=1.2 word=19
.options method=gear reltol=1e-4 rshunt=1e13

* Code current into the replica
vdd vdd 0 {vdd}
ilead vdd ilead {word*31.25n}

* Drive the bottom plate with a current, so that its voltage is the impedance
ibottom 0 bottom dc 0 ac 1
xlead bottom ilead 0 c2_lead

.control
set num_threads=1
op
let bottom_dc = v(bottom)
if abs(bottom_dc) > 1e-3
  echo "error: the bottom plate is not held at vss"
  quit 1
end
ac lin 1 1k 1k
let r_lead_kohm = mag(v(bottom))/1000
print r_lead_kohm
.endc

.end
