* Capacitors in the forms ext2spice and hand-written decks use

* Top level circuit small

C0 s1 a_10_20# 1.5f
C1 a_10_20# s1 0.5fF $ **FLOATING
C2 s1 a_30_20# 0.7f
C3 s2 a_10_20# 4.5e-15
C4 s2
+ a_30_20#
+ 1200a
C5 s1 gnd 2f
c6 sub s1 1F $ **FLOATING
C7 s2 gnd 0.002p ; to the ground strip
C8 s1 s2 3f
C9 a_10_20# a_30_20# 9f
C10 gnd a_30_20# 7f
C11 gnd sub 10f $ **FLOATING
R0 s1 s1_far 5
.end
