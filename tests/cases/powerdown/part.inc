* part.inc  Included part of the deck assembly case
.subckt core a b
R1 a b 1
.ends
RPART a b 1k
