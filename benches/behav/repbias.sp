* repbias (behavioural stand-in, benches only): fixed vbn; vctrl only loaded.
* Ports: vctrl vbn vdd vss.
.subckt repbias vctrl vbn vdd vss
Vb vbn vss 0.45
Rv vctrl vss 1g
.ends repbias
