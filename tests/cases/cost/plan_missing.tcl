# A row without its AC analyses.
row tank runs 3 setups 1 dc 0 tran 0 quiet 0 oscillating 0
