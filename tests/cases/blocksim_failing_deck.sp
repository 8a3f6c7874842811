deliberately failing deck: its ramp never reaches the measured level
*----------------------------------------------------------------------
* blocksim_failing_deck.sp  a measure that finds nothing
*----------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

Vin   in  0 pwl(0 0 1n 0.5)
Rload in  0 1k

.tran 10p 2n
.control
run
let crossing = -1
meas tran crossing when v(in)=0.9 rise=1
echo "reference0 = $&crossing"
.endc
.end
