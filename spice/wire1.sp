* wire1.sp : wire load of every local net, first release
.param cw=0.15f
