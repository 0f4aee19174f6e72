hold snm of the nor8t bitcell, butterfly from two cells
* cell a has q forced and gives the right inverter, cell b has qb forced and gives the left
* one sweep drives both, so the curves share their points; under mismatch the two cells
* are independent draws, like the two inverters of one cell

vdd vdd 0 {vdd}
vsweep sweep 0 0

* rails on, wordlines off, bitlines idle at 0 V
xa 0 vdd 0 0 vdd 0 vdd 0 sweep right nor8t_bitcell
xb 0 vdd 0 0 vdd 0 vdd 0 left sweep nor8t_bitcell

.dc vsweep 0 {vdd} 0.004

.control
run
wrdata butterfly.txt v(right) v(left)
.endc
.end
