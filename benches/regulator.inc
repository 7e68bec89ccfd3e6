* reference, trim pins, regulator and load capacitance, EN left to the bench
.include ../cells/lioq_ldo.spice
vref_src vref_src 0 dc {vref} ac 0
rref vref_src vref 20k
* the reference pin also sees 1 pF of wiring and decoupling
cref vref 0 1p
vtrim0 trim0_src 0 {trim0}
rtrim0 trim0_src trim0 10k
vtrim1 trim1_src 0 {trim1}
rtrim1 trim1_src trim1 10k
vtrim2 trim2_src 0 {trim2}
rtrim2 trim2_src trim2 10k
vtrim3 trim3_src 0 {trim3}
rtrim3 trim3_src trim3 10k
xdut vin 0 vout vout vref trim0 trim1 trim2 trim3 en pg lioq_ldo
* PG drives a CMOS gate and its net, never a resistor
cpg pg 0 1p
cl vout 0 {cload}
