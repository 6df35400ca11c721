* pair_balance known answer: a 100 fF and b 103 fF, c 50 fF and d 50.5 fF
.subckt cell a b c d g
C1 a 0 55f
C2 a g 4e-14
C3 a c 5f
C4 b 0 61f
C5 b g 40fF
C6 b d
+ 2f
C7 c 0 45f
C8 d 0 48.5f
.ends cell
