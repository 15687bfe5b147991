* extracted
.subckt lna_pair ina inb da db vbn se vdd vss
.ends
