* Feedback divider assembly
.subckt divider vdd vss ck n4 n3 n2 n1 n0 fb
xprescaler vdd vss ck mc pout ph prescaler
xcounters vdd vss pout n4 n3 n2 n1 n0 mc tc counters
xretimer vdd vss ck ph tc fb retimer

* Estimated wire loads between the blocks
Cw_pout pout vss 5f $ wire, prescaler to counters
Cw_mc mc vss 5f $ wire, counters to prescaler
Cw_tc tc vss 5f $ wire, counters to retimer
Cw_ph ph vss 5f $ wire, prescaler to retimer
.ends
