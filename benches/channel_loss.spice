* Channel differential insertion loss, 100 ohm source and termination
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp ip 50
rsn sn in 50
xchannel ip in op on channel
rlp op 0 50
rln on 0 50

.control
ac dec 100 1meg 20g
let loss = -db(2 * (v(op) - v(on)))
meas ac loss_db find loss at=1.25e9
meas ac loss_db_10meg find loss at=10e6
meas ac loss_db_100meg find loss at=100e6
meas ac loss_db_625meg find loss at=625e6
meas ac loss_db_2g5 find loss at=2.5e9
meas ac loss_db_5g find loss at=5e9
meas ac loss_db_10g find loss at=10e9
.endc
.end
