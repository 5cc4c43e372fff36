* cml_demux12
.subckt cml_demux12 dp dn ckp ckn q0p q0n q1p q1n vcc vss bias units=10

* newer bit, rising ck
Xq1m dp dn ckn ckp q1mp q1mn vcc vss bias cml_latch units={units}
Xq1s q1mp q1mn ckp ckn q1p q1n vcc vss bias cml_latch units={units}
Xw_q1mp q1mp vss cparasitic c=4f ; master to slave, abutted
Xw_q1mn q1mn vss cparasitic c=4f ; master to slave, abutted

* older bit, caught at falling ck and retimed on rising ck
Xq0l dp dn ckp ckn q0lp q0ln vcc vss bias cml_latch units={units}
Xq0m q0lp q0ln ckn ckp q0mp q0mn vcc vss bias cml_latch units={units}
Xq0s q0mp q0mn ckp ckn q0p q0n vcc vss bias cml_latch units={units}
Xw_q0lp q0lp vss cparasitic c=4f ; latch to master, abutted
Xw_q0ln q0ln vss cparasitic c=4f ; latch to master, abutted
Xw_q0mp q0mp vss cparasitic c=4f ; master to slave, abutted
Xw_q0mn q0mn vss cparasitic c=4f ; master to slave, abutted

* outputs to the next stage
Xw_q0p q0p vss cparasitic c=10f ; run to the next stage
Xw_q0n q0n vss cparasitic c=10f ; run to the next stage
Xw_q1p q1p vss cparasitic c=10f ; run to the next stage
Xw_q1n q1n vss cparasitic c=10f ; run to the next stage

.ends cml_demux12
