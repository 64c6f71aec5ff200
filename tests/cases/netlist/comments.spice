* comment forms and continuations
.subckt top A B ; ports
R1 A
* a comment line between a line and its continuation
+ B 1k $ inline
  C1 A B 1p
+
$ a dollar comment line
; a semicolon comment line
.ends top
