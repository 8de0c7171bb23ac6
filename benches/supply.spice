* SLOTA bench supply and 10 uA reference (1 MOhm, 2 pF)
vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 1meg
cref iref 0 2p
