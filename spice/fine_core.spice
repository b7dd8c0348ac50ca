* Interstage buffer pair driving the fine string
.subckt fine_core ineven inodd n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 ib_even ib_odd en enb avdd vss

* BUFFERS
* Each is a unity-gain follower; the even one holds n0 and the odd one n32.
Xeven ineven n0 n0 ib_even en enb avdd vss buffer_interstage
Xodd inodd n32 n32 ib_odd en enb avdd vss buffer_interstage

* STRING
Xstring n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 vss fine_string
.ends fine_core
