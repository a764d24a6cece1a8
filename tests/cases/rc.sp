probe
VIN a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1u
.control
dc VIN 0 1 0.5
ac dec 2 10 1000
write rc_binary.rawdata dc1.all ac1.all
set filetype=ascii
write rc_ascii.rawdata dc1.all ac1.all
.endc
.end
