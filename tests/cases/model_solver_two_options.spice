A detector deck with two option lines, which the model must refuse
.option chgtol=1e-12 trtol=15 method=trap
.option reltol=1e-3
.control
tran 1n 3u 0 10p
.endc
.end
