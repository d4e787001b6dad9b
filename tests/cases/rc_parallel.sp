R parallel C impedance
* 1 A into a 1 kohm resistor beside 10 pF: Z = R / (1 + j w R C)
Itest 0 n dc 0 ac 1
Rnet n 0 1k
Cnet n 0 10p

.control
set num_threads=1
ac lin 51 10meg 20meg
wrdata rc.txt v(n)
quit
.endc
.end
