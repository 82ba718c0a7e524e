* string 1 of 4 and string 2 of 2 rppd units of 1/4 um, a dummy on sub
.subckt mismatch_resarray p1 n1 p2 n2 sub
XRu1 p1 s1_1 sub rppd w=1u l=4u b=0 m=1
XRu2 p2 s2_1 sub rppd w=1u l=4u b=0 m=1
XRu3 s1_1 s1_2 sub rppd w=1u l=4u b=0 m=1
XRd1 sub sub sub rppd w=1u l=4u b=0 m=1
XRu4 s1_2 s1_3 sub rppd w=1u l=4u b=0 m=1
XRu5 s2_1 n2 sub rppd w=1u l=4u b=0 m=1
XRu6 s1_3 n1 sub rppd w=1u l=4u b=0 m=1
.ends mismatch_resarray
