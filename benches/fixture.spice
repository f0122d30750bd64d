* Emrip bench fixture

* cell through 1 ohm with its decoupling
* A deck that ramps the cell sets vin_initial and tvin, the level at 0 and the ramp's end, after
* including this file.
.param vin_initial={vdd} tvin=1n
Vcell cell 0 pwl(0 {vin_initial} {tvin} {vdd})
Rcell cell vin 1
Ccell vin 0 100n

* logic rail
Vlogic vlogic_source 0 {vlogic}
Rlogic vlogic_source vlogic 1
Clogic vlogic 0 10n

* reference from the SoC
Vref vref_source 0 0.3
Rref vref_source vref 10k
Cref vref 0 1p

* 20 MHz clock through 50 ohm, 1 ns edges
Vclk clk_source 0 pulse(0 {vlogic} 10n 1n 1n 24n 50n)
Rclk clk_source clk 50

* enable through 50 ohm
* A deck that turns EN off and on again sets ten_off and ten_on (and ten_off2 and ten_on2 for a
* second time) after including this file, because the later definition of a parameter wins.
.param ten_off=1 ten_on=2 ten_off2=3 ten_on2=4
Ven en_source 0 pwl(0 {en_initial} {ten} {en_initial} {ten + 1n} {vlogic}
+ {ten_off} {vlogic} {ten_off + 1n} 0 {ten_on} 0 {ten_on + 1n} {vlogic}
+ {ten_off2} {vlogic} {ten_off2 + 1n} 0 {ten_on2} 0 {ten_on2 + 1n} {vlogic})
Ren en_source en 50

* load: a current sink with a parallel resistor, measured by Vmeter
Vmeter vout vload 0
Rload vout 0 100meg

