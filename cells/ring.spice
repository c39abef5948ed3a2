* Shrink ring

.subckt ring pulse_n clear_n n8 n9 n41 n42 sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 vddv vss
* NAND A, shrink gate and pulse input
* Both arcs hold an even number of inverters (30 and 32), so the clear leaves A low.
xa n63 pulse_n n0 vddv vss ring_nand beta=3.3 $ with B, sets r near 14 ps at code 128

* arc from A to B
x1 n0 n1 vddv vss ring_inv
x2 n1 n2 vddv vss ring_inv
x3 n2 n3 vddv vss ring_inv
x4 n3 n4 vddv vss ring_inv
x5 n4 n5 vddv vss ring_inv
x6 n5 n6 vddv vss ring_inv
x7 n6 n7 vddv vss ring_inv
x8 n7 n8 vddv vss ring_inv
x9 n8 n9 vddv vss ring_inv
x10 n9 n10 vddv vss ring_inv
x11 n10 n11 vddv vss ring_inv
x12 n11 n12 vddv vss ring_inv
x13 n12 n13 vddv vss ring_inv
x14 n13 n14 vddv vss ring_inv
x15 n14 n15 vddv vss ring_inv
x16 n15 n16 vddv vss ring_inv
x17 n16 n17 vddv vss ring_inv
x18 n17 n18 vddv vss ring_inv
x19 n18 n19 vddv vss ring_inv
x20 n19 n20 vddv vss ring_inv
x21 n20 n21 vddv vss ring_inv
x22 n21 n22 vddv vss ring_inv
x23 n22 n23 vddv vss ring_inv
x24 n23 n24 vddv vss ring_inv
x25 n24 n25 vddv vss ring_inv
x26 n25 n26 vddv vss ring_inv
x27 n26 n27 vddv vss ring_inv
x28 n27 n28 vddv vss ring_inv
x29 n28 n29 vddv vss ring_inv
x30 n29 n30 vddv vss ring_inv

* NAND B, shrink gate and clear input
xb n30 clear_n n31 vddv vss ring_nand beta=2.0 $ wider, so its stretch offsets part of the supply drift of A

* arc from B to A
x32 n31 n32 vddv vss ring_inv
x33 n32 n33 vddv vss ring_inv
x34 n33 n34 vddv vss ring_inv
x35 n34 n35 vddv vss ring_inv
x36 n35 n36 vddv vss ring_inv
x37 n36 n37 vddv vss ring_inv
x38 n37 n38 vddv vss ring_inv
x39 n38 n39 vddv vss ring_inv
x40 n39 n40 vddv vss ring_inv
x41 n40 n41 vddv vss ring_inv
x42 n41 n42 vddv vss ring_inv
x43 n42 n43 vddv vss ring_inv
x44 n43 n44 vddv vss ring_inv
x45 n44 n45 vddv vss ring_inv
x46 n45 n46 vddv vss ring_inv
x47 n46 n47 vddv vss ring_inv
x48 n47 n48 vddv vss ring_inv
x49 n48 n49 vddv vss ring_inv
x50 n49 n50 vddv vss ring_inv
x51 n50 n51 vddv vss ring_inv
x52 n51 n52 vddv vss ring_inv
x53 n52 n53 vddv vss ring_inv
x54 n53 n54 vddv vss ring_inv
x55 n54 n55 vddv vss ring_inv
x56 n55 n56 vddv vss ring_inv
x57 n56 n57 vddv vss ring_inv
x58 n57 n58 vddv vss ring_inv
x59 n58 n59 vddv vss ring_inv
x60 n59 n60 vddv vss ring_inv
x61 n60 n61 vddv vss ring_inv
x62 n61 n62 vddv vss ring_inv
x63 n62 n63 vddv vss ring_inv

* Trim units, one on each of 19 pairs of neighbouring nodes spread round the ring, so that
* no node carries more than one unit. Units 0 to 3 are the binary bits and 4 to 18 the
* thermometer of the upper bits, each worth 16 of unit 0.
xt0 n1 n2 sel_0 vddv vss trim_unit w=0.15u ng=1 $ LSB, so 255 codes span 3.5 sigma each side at ss -40 C
xt1 n3 n4 sel_1 vddv vss trim_unit w=0.3u ng=1
xt2 n5 n6 sel_2 vddv vss trim_unit w=0.6u ng=1
xt3 n13 n14 sel_3 vddv vss trim_unit w=1.2u ng=1
xt4 n15 n16 sel_4 vddv vss trim_unit w=2.4u ng=2
xt5 n19 n20 sel_5 vddv vss trim_unit w=2.4u ng=2
xt6 n21 n22 sel_6 vddv vss trim_unit w=2.4u ng=2
xt7 n23 n24 sel_7 vddv vss trim_unit w=2.4u ng=2
xt8 n27 n28 sel_8 vddv vss trim_unit w=2.4u ng=2
xt9 n33 n34 sel_9 vddv vss trim_unit w=2.4u ng=2
xt10 n37 n38 sel_10 vddv vss trim_unit w=2.4u ng=2
xt11 n39 n40 sel_11 vddv vss trim_unit w=2.4u ng=2
xt12 n43 n44 sel_12 vddv vss trim_unit w=2.4u ng=2
xt13 n45 n46 sel_13 vddv vss trim_unit w=2.4u ng=2
xt14 n47 n48 sel_14 vddv vss trim_unit w=2.4u ng=2
xt15 n51 n52 sel_15 vddv vss trim_unit w=2.4u ng=2
xt16 n53 n54 sel_16 vddv vss trim_unit w=2.4u ng=2
xt17 n57 n58 sel_17 vddv vss trim_unit w=2.4u ng=2
xt18 n59 n60 sel_18 vddv vss trim_unit w=2.4u ng=2

.ends ring
