* VGA load-loop phase margin at each gain and code
.include ../spice/gm_cell.spice
.include ../spice/gm_cell_ratio.spice
.include ../spice/tune_bank.spice

.param vdd=1.2 vcm=0.6 word=24 seg0=1 seg1=1 seg2=0
vdd vdd 0 {vdd}

* vcm reference and its decoupling
vvcm vcm_drive 0 {vcm}
rvcm vcm_drive vcm 10k
xcvcm vcm 0 cap_cmim w=36.5u l=36.5u
iiref vdd iref 2u

* Hold each logic level, 0 or 1, on a source of its own, which alter sets without a reset
.param word_bit6={floor(word/64)} word_bit5={floor(word/32) - 2*floor(word/64)} word_bit4={floor(word/16) - 2*floor(word/32)}
.param word_bit3={floor(word/8) - 2*floor(word/16)} word_bit2={floor(word/4) - 2*floor(word/8)}
.param word_bit1={floor(word/2) - 2*floor(word/4)} word_bit0={word - 2*floor(word/2)}
vseg0_level seg0_level 0 {seg0}
vseg1_level seg1_level 0 {seg1}
vseg2_level seg2_level 0 {seg2}
vw6_level w6_level 0 {word_bit6}
vw5_level w5_level 0 {word_bit5}
vw4_level w4_level 0 {word_bit4}
vw3_level w3_level 0 {word_bit3}
vw2_level w2_level 0 {word_bit2}
vw1_level w1_level 0 {word_bit1}
vw0_level w0_level 0 {word_bit0}

* Drive the logic pins through 1 kOhm
ben en_drive 0 v = v(vdd)
ren en_drive bias_en 1k
bseg0 seg0_drive 0 v = v(vdd)*v(seg0_level)
rseg0 seg0_drive vga_seg0 1k
bseg1 seg1_drive 0 v = v(vdd)*v(seg1_level)
rseg1 seg1_drive vga_seg1 1k
bseg2 seg2_drive 0 v = v(vdd)*v(seg2_level)
rseg2 seg2_drive vga_seg2 1k
bw6 w6_drive 0 v = v(vdd)*v(w6_level)
rw6 w6_drive w6 1k
bw5 w5_drive 0 v = v(vdd)*v(w5_level)
rw5 w5_drive w5 1k
bw4 w4_drive 0 v = v(vdd)*v(w4_level)
rw4 w4_drive w4 1k
bw3 w3_drive 0 v = v(vdd)*v(w3_level)
rw3 w3_drive w3 1k
bw2 w2_drive 0 v = v(vdd)*v(w2_level)
rw2 w2_drive w2 1k
bw1 w1_drive 0 v = v(vdd)*v(w1_level)
rw1 w1_drive w1 1k
bw0 w0_drive 0 v = v(vdd)*v(w0_level)
rw0 w0_drive w0 1k
rkeep ota2_keep 0 1k

* bias bank, with the outputs this bench does not use loaded by 100 kOhm
xbank iref bias_en w0 w1 w2 w3 w4 w5 w6 ota2_keep i1a i1b i2a i2b i3a i3b i3f ik ibuf
+ ivc0 ivc1 ivc2 ivc3 ivc4 ivc5 ivc6 ivc7 ilead vdd 0 tune_bank
rspare_i1a i1a 0 100k
rspare_i1b i1b 0 100k
rspare_i3a i3a 0 100k
rspare_i3b i3b 0 100k
rspare_i3f i3f 0 100k
rspare_ik ik 0 100k
rspare_ibuf ibuf 0 100k
rspare_ilead ilead 0 100k

* VGA input segments from a quiet n1
rn1 vcm n1 1k
xin0 n1 vcm vcm n4 ivc0 vga_seg0 vdd 0 gm_cell_ratio
xin1 n1 vcm vcm n4 ivc1 vga_seg1 vdd 0 gm_cell_ratio
xin2a n1 vcm vcm n4 ivc2 vga_seg2 vdd 0 gm_cell_ratio
xin2b n1 vcm vcm n4 ivc3 vga_seg2 vdd 0 gm_cell_ratio

* load cells with their feedback opened at the negative input, DC closed through 1 GH
lbreak n4 n4_feedback 1g
cinject n4_feedback inject 1
vinject inject 0 dc 0 ac 1
xload_a vcm n4_feedback n4_feedback n4 ivc4 bias_en vdd 0 gm_cell_ratio
xload_b vcm n4_feedback n4_feedback n4 ivc5 bias_en vdd 0 gm_cell_ratio
xload_frac vcm n4_feedback vcm n4 ivc6 bias_en vdd 0 gm_cell_ratio
xload_frac2 vcm n4_feedback vcm n4 ivc7 bias_en vdd 0 gm_cell_ratio

* Replicas of the load cells keep their negative-input capacitance on n4, which
* the opened loop would otherwise drop. A single series voltage source cannot open
* this loop, because neither side of it is a low impedance.
vreplica_out replica_out 0 {vcm}
ireplica_a vdd replica_ib_a {word*31.25n}
ireplica_b vdd replica_ib_b {word*31.25n}
xreplica_a vcm n4 n4 replica_out replica_ib_a bias_en vdd 0 gm_cell_ratio
xreplica_b vcm n4 n4 replica_out replica_ib_b bias_en vdd 0 gm_cell_ratio
ireplica_frac vdd replica_ib_frac {word*31.25n}
xreplica_frac vcm n4 vcm replica_out replica_ib_frac bias_en vdd 0 gm_cell_ratio
ireplica_frac2 vdd replica_ib_frac2 {word*31.25n}
xreplica_frac2 vcm n4 vcm replica_out replica_ib_frac2 bias_en vdd 0 gm_cell_ratio

* n4 load: OTA2 input gates, the load-loop capacitor and the wiring of the drawn core
vn3 n3 0 {vcm}
vn2 n2 0 {vcm}
xota2a n4 n3 n3 n2 i2a bias_en vdd 0 gm_cell
xota2b n4 n3 n3 n2 i2b bias_en vdd 0 gm_cell
xcn4 n4 0 cap_cmim w=8.2u l=8.2u
xwire_n4 n4 0 cparasitic c=217f

.control
set num_threads=1
set worst = 1000

* Step the bank word through codes 0, 8 and 15 of the code table
foreach word_value 6 19 117
  let word = $word_value
  let bit6 = floor(word/64)
  let bit5 = floor(word/32) - 2*floor(word/64)
  let bit4 = floor(word/16) - 2*floor(word/32)
  let bit3 = floor(word/8) - 2*floor(word/16)
  let bit2 = floor(word/4) - 2*floor(word/8)
  let bit1 = floor(word/2) - 2*floor(word/4)
  let bit0 = word - 2*floor(word/2)
  let replica_current = word*31.25e-9
  alter vw6_level dc = $&bit6
  alter vw5_level dc = $&bit5
  alter vw4_level dc = $&bit4
  alter vw3_level dc = $&bit3
  alter vw2_level dc = $&bit2
  alter vw1_level dc = $&bit1
  alter vw0_level dc = $&bit0
  alter ireplica_a dc = $&replica_current
  alter ireplica_b dc = $&replica_current
  alter ireplica_frac dc = $&replica_current
  alter ireplica_frac2 dc = $&replica_current

* Step the gain through A = 0.5, 1 and 2
  foreach gain_case 0.5 1 2
    alter vseg0_level dc=1
    alter vseg1_level dc=1
    alter vseg2_level dc=0
    if $gain_case = 0.5
      alter vseg1_level dc=0
    end
    if $gain_case = 2
      alter vseg2_level dc=1
    end
    ac dec 100 100k 2g
    let loop_gain = -v(n4)/v(n4_feedback)
    let loop_mag = mag(loop_gain)
    let loop_phase = 180/pi*cph(loop_gain)
    meas ac unity_hz when loop_mag=1 fall=1
    meas ac unity_phase find loop_phase at=$&unity_hz
    let case_margin_deg = 180 + unity_phase
    set margin = "$&case_margin_deg"
    echo "vga_pm: word $word_value, A = $gain_case, margin $margin deg"
    if $margin < $worst
      set worst = $margin
    end
  end
end

* Report the worst case
setplot const
let phase_margin_deg = $worst
print phase_margin_deg
.endc
.end
