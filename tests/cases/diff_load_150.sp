150 ohm differential load on port 1 and a matched load on port 2, two 100 ohm ports

* 75 ohm per side, centre to ground for a DC path
rlp p 0 75
rln n 0 75

* 100 ohm across port 2, with no path to port 1
rq q r 100
rqp q 0 1meg
rrp r 0 1meg
.end
