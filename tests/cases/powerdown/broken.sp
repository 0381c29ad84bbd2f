* broken.sp  Deck assembly case whose include is missing
.include absent.inc
.end
