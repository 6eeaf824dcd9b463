* pump sweep: Vc steps and the settled charging current

* Vc stepped from a source through an ammeter, each level held 2 us
vvc vcs 0 pwl(0 0.05
+ 4.95u 0.05
+ 5u 0.1
+ 6.95u 0.1
+ 7u 0.25
+ 8.95u 0.25
+ 9u 0.5
+ 10.95u 0.5
+ 11u 0.75
+ 12.95u 0.75
+ 13u 1.0
+ 14.95u 1.0
+ 15u 1.25
+ 16.95u 1.25
+ 17u 1.5
+ 18.95u 1.5
+ 19u 1.75
+ 20.95u 1.75
+ 21u 1.9
+ 22.95u 1.9
+ 23u 2.0
+ 24.95u 2.0)
vip vcs vc 0

.tran 10n 25u

* current settled at the end of each level
.meas tran ip0 avg par('-i(vip)') from=4.450u to=4.950u
.meas tran ip1 avg par('-i(vip)') from=6.450u to=6.950u
.meas tran ip2 avg par('-i(vip)') from=8.450u to=8.950u
.meas tran ip3 avg par('-i(vip)') from=10.450u to=10.950u
.meas tran ip4 avg par('-i(vip)') from=12.450u to=12.950u
.meas tran ip5 avg par('-i(vip)') from=14.450u to=14.950u
.meas tran ip6 avg par('-i(vip)') from=16.450u to=16.950u
.meas tran ip7 avg par('-i(vip)') from=18.450u to=18.950u
.meas tran ip8 avg par('-i(vip)') from=20.450u to=20.950u
.meas tran ip9 avg par('-i(vip)') from=22.450u to=22.950u
.meas tran ip10 avg par('-i(vip)') from=24.450u to=24.950u
.meas tran ip_max param='max(max(max(max(ip0,ip1),max(ip2,ip3)),max(max(ip4,ip5),max(ip6,ip7))),max(max(ip8,ip9),ip10))'
.meas tran ip_min param='min(min(min(min(ip0,ip1),min(ip2,ip3)),min(min(ip4,ip5),min(ip6,ip7))),min(min(ip8,ip9),ip10))'
.meas tran ip_mean param='(ip0+ip1+ip2+ip3+ip4+ip5+ip6+ip7+ip8+ip9+ip10)/11'
.meas tran ip_ua param='ip_mean*1e6'
.meas tran delta_pct param='(ip_max-ip_min)/ip_mean*100'

