# The rows of plan_order_a.tcl, the large bench last.
row small runs 3 setups 1 dc 1 ac 0 tran 0 quiet 10 oscillating 0
row small_mc bench small runs 4 setups 1 dc 2 ac 0 tran 0 quiet 0 oscillating 0
row big runs 2 setups 2 dc 10 ac 3 tran 1 quiet 100 cycles 10 points_per_cycle 40
