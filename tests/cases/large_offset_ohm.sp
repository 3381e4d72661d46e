follower sources with 1.2 uA planted into 10 kOhm on one side
.param sign=1
Vbase base 0 0.6
Rn base fn 10k
Rp base fp 10k
Cn fn 0 1p
Cp fp 0 1p
Iplant_n 0 fn {1.2u*max(sign, 0)}
Iplant_p 0 fp {1.2u*max(-sign, 0)}
Vsign plant_sign 0 {sign}

.control
set wr_singlescale
set wr_vecnames
tran 10n 15u
wrdata followers.dat v(fn) v(fp) v(plant_sign)
.endc
.end
