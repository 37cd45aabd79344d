supply current of a 1 kohm load stepped from 1 V to 2 V at 5 ns
vsupply supply 0 pwl(0 1 5n 1 5.1n 2)
rload supply 0 1k
.tran 1n 10n
.end
