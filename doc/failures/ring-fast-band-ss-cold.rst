Fastest band misses the preset rule at ss_cold
==============================================

Code 0 taps e2 and runs at 3.127 GHz at the preset at ss_cold, against 3.0 GHz (1 + 2/32) =
3.1875 GHz, and at 3.256 GHz at ss_hot. The range was cut at e2 because e1 alone makes the step
from code 0 to code 1 about 20 %, and the short-end steps already exceed the 10 % of the
band-reach budget. The cut assumed the ss_hot ratio of an earlier cut (0.862 of tt) for both
slow corners, and ss_cold came out 3 % slower than ss_hot in the fastest band.

Not yet fixed. The candidates are a faster select path for group 0 (the loop gate and both nand4
stages set most of the 89 ps fixed delay) or code 0 on e1 with a finer step into code 1.
