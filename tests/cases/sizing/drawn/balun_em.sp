* Made-up balun solve for the sizing case.
.param balun_lp = 70p
.param balun_lhalf = 90p
.param balun_k = 0.8
.param balun_khalf = 0.6
