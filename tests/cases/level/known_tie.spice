* Tie cells of known levels for the level bench's tests
* known_tiehi: HI is 10 kohm from VDD, so 10 uA leaves VDD less 0.1 V
.subckt known_tiehi HI VDD VSS
R1 HI VDD 10k
.ends

* known_tielo: LO is 22 kohm from VSS, so 10 uA leaves 0.22 V
.subckt known_tielo LO VDD VSS
R1 LO VSS 22k
.ends

* A tie too weak for the load: 1 Mohm leaves HI at VDD less 10 V
.subckt weak_tiehi HI VDD VSS
R1 HI VDD 1meg
.ends

* A tie still moving at the end: 10 kohm from VDD and 2 nF to VSS, a 20 us time constant
.subckt slow_tiehi HI VDD VSS
R1 HI VDD 10k
C1 HI VSS 2n
.ends

* A buffer, whose output is no constant
.subckt known_buffer A Y VDD VSS
R1 Y A 1k
.ends
