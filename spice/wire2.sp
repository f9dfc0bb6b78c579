* wire2.sp : wire load doubled for the third release
.param cw=0.30f
