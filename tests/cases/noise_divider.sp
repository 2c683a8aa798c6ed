* Divider noise case
vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 1k
.option sparse
.control
noise v(out) vin dec 1 1k 10k 1
setplot noise1
write noise_divider.raw
.endc
.end
