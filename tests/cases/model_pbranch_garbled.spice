detector deck whose branch power is not a number
.param pbranch=low
.end
