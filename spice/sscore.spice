* sampling core

.include isoinv.spice
.include sampler.spice
.include tiacp.spice

.subckt sscore vdd vss vco_p vco_n ck ckb pulse vctrl

xisop vdd vss vco_p bufp biasp biasp isoinv
xison vdd vss vco_n bufn biasn biasn isoinv

xsampler vdd vss bufp bufn ck ckb holdp holdn sampler
xbalancep vdd vss bufp ckb ck balance
xbalancen vdd vss bufn ckb ck balance

xtiacp vdd vss holdp holdn pulse vctrl tiacp

.ends sscore
