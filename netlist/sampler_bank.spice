* sampler_bank
.subckt sampler_bank dp dn ckdp ckdn ckep cken d0p d0n d180p d180n e90p e90n e270p e270n vcc vss bias

* D0, rising CKD
Xd0m dp dn ckdn ckdp d0mp d0mn vcc vss bias cml_latch units=10
Xd0s d0mp d0mn ckdp ckdn d0p d0n vcc vss bias cml_latch units=10
Xw_d0mp d0mp vss cparasitic c=4f ; master to slave, abutted
Xw_d0mn d0mn vss cparasitic c=4f ; master to slave, abutted

* D180, falling CKD
Xd180m dp dn ckdp ckdn d180mp d180mn vcc vss bias cml_latch units=10
Xd180s d180mp d180mn ckdn ckdp d180sp d180sn vcc vss bias cml_latch units=10
Xw_d180mp d180mp vss cparasitic c=4f ; master to slave, abutted
Xw_d180mn d180mn vss cparasitic c=4f ; master to slave, abutted

* D180 retiming, rising CKD
Xd180rm d180sp d180sn ckdn ckdp d180rp d180rn vcc vss bias cml_latch units=10
Xd180rs d180rp d180rn ckdp ckdn d180p d180n vcc vss bias cml_latch units=10
Xw_d180sp d180sp vss cparasitic c=8f ; sampler to retiming flip-flop
Xw_d180sn d180sn vss cparasitic c=8f ; sampler to retiming flip-flop
Xw_d180rp d180rp vss cparasitic c=4f ; master to slave, abutted
Xw_d180rn d180rn vss cparasitic c=4f ; master to slave, abutted

* E90, rising CKE
Xe90m dp dn cken ckep e90mp e90mn vcc vss bias cml_latch units=10
Xe90s e90mp e90mn ckep cken e90sp e90sn vcc vss bias cml_latch units=10
Xw_e90mp e90mp vss cparasitic c=4f ; master to slave, abutted
Xw_e90mn e90mn vss cparasitic c=4f ; master to slave, abutted

* E90 retiming, rising CKD
Xe90rm e90sp e90sn ckdn ckdp e90rp e90rn vcc vss bias cml_latch units=10
Xe90rs e90rp e90rn ckdp ckdn e90p e90n vcc vss bias cml_latch units=10
Xw_e90sp e90sp vss cparasitic c=8f ; sampler to retiming flip-flop
Xw_e90sn e90sn vss cparasitic c=8f ; sampler to retiming flip-flop
Xw_e90rp e90rp vss cparasitic c=4f ; master to slave, abutted
Xw_e90rn e90rn vss cparasitic c=4f ; master to slave, abutted

* E270, falling CKE
Xe270m dp dn ckep cken e270mp e270mn vcc vss bias cml_latch units=10
Xe270s e270mp e270mn cken ckep e270sp e270sn vcc vss bias cml_latch units=10
Xw_e270mp e270mp vss cparasitic c=4f ; master to slave, abutted
Xw_e270mn e270mn vss cparasitic c=4f ; master to slave, abutted

* E270 retiming latch, open while CKD is high
Xe270r e270sp e270sn ckdp ckdn e270p e270n vcc vss bias cml_latch units=10
Xw_e270sp e270sp vss cparasitic c=8f ; sampler to retiming latch
Xw_e270sn e270sn vss cparasitic c=8f ; sampler to retiming latch

* outputs to the first 1:2 stage
Xw_d0p d0p vss cparasitic c=10f ; run to the demultiplexer
Xw_d0n d0n vss cparasitic c=10f ; run to the demultiplexer
Xw_d180p d180p vss cparasitic c=10f ; run to the demultiplexer
Xw_d180n d180n vss cparasitic c=10f ; run to the demultiplexer
Xw_e90p e90p vss cparasitic c=10f ; run to the demultiplexer
Xw_e90n e90n vss cparasitic c=10f ; run to the demultiplexer
Xw_e270p e270p vss cparasitic c=10f ; run to the demultiplexer
Xw_e270n e270n vss cparasitic c=10f ; run to the demultiplexer

.ends sampler_bank
