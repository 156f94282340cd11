A detector deck whose tran line gives no largest step, which the model must refuse
.option chgtol=1e-12 trtol=15 method=trap
.control
tran 1n 3u
.endc
.end
