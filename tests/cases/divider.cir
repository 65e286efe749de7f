* divider for the ngspice session test: v(b) = 1.5 V * 1k / 3k = 0.5 V
.param rtop=2k
V1 a 0 1.5
R1 a b {rtop}
R2 b 0 1k
.end
