* trim code of each process corner, from make sweep-trim
.param trim_code = {proc < 0 ? 10 : proc > 0 ? 10 : 8}
