* RC low-pass, 1 kOhm and 1 nF, writes rc.txt for the wrdata reader
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1n
.control
set wr_singlescale
set wr_vecnames
ac dec 5 10k 1meg
wrdata rc.txt v(b) i(v1)
.endc
.end
