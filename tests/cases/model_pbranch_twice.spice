detector deck that sets the branch power twice
.param pbranch=-30
.param pbranch=-35
.end
