* C2 lead stub whose bottom plate sits 0.1 V above vss

.subckt c2_lead bottom ilead vss
vshift bottom shifted 0.1
rlead shifted vss 4.7k
rbias ilead vss 100k
.ends c2_lead
