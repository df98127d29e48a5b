150 ohm loads with a series coil on port 1 and a series capacitor on port 2

* |S11| rises with frequency, |S22| falls, and the ports do not couple
lp p pl 0.5n
rlp pl 0 75
rln n 0 75
cq q qc 0.5p
rqp qc 0 75
rqn r 0 75
.end
