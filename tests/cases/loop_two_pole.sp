Two-pole loop with loading at the break
* b -> G1 -> n1 (R1 C1) -> G2 -> a (R2 C2), and a joins b through the probe.
* The input side loads the break with Rin and Cin, so a plain voltage ratio is off.
G1 0 n1 b 0 1m
R1 n1 0 100k
C1 n1 0 10p
G2 a 0 n1 0 1m
R2 a 0 20k
C2 a 0 2p
Rin b 0 30k
Cin b 0 1p

Vprobe b a dc 0 ac VAC
Iprobe 0 b dc 0 ac IAC

.control
set num_threads=1
ac dec 50 1k 10g
wrdata loop.txt v(a) v(b) i(vprobe)
quit
.endc
.end
