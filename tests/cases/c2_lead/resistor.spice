* C2 lead stub, 4.7 kOhm to vss

.subckt c2_lead bottom ilead vss
rlead bottom vss 4.7k
rbias ilead vss 100k
.ends c2_lead
