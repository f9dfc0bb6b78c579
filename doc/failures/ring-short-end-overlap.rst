Whole-element steps leave too little overlap at the short end
=============================================================

With the select delay near 3.7 de, going from one to two elements changes the period by
21 %, which leaves no overlap once each band reaches about 12 % either way. A lightly loaded
copy of an element after e1 only added about 0.8 de and left 7.1 % between codes 0 and 1 at tt.
Code 1 now taps two elements in parallel after e1 (h1), which drive one tap and add about half
of de. The smallest overlap at tt is then 10.3 %.
