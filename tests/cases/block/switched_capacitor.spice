* Switched capacitor: vvdd charges 100 fF through 1 kohm at 1, 5 and 9 ns, a switch to ground empties it between
vvdd vdd 0 3.3
vctl ctl 0 pwl(0 0 1n 0 1.01n 1 3n 1 3.01n 0 5n 0 5.01n 1 7n 1 7.01n 0 9n 0 9.01n 1 11n 1 11.01n 0)
bnot ctln 0 v=1-v(ctl)
sup vdd out ctl 0 switch
sdown out 0 ctln 0 switch
.model switch sw vt=0.5 vh=0 ron=1k roff=1e12
cout out 0 100f
