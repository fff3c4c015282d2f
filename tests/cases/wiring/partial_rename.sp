* a divider whose lower resistor was left on the old ground name

.subckt divider top mid VSS
r1 top mid 1k
r2 mid Gnd 1k  $ left behind by a partial rename
.ends divider
