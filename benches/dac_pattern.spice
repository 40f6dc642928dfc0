* ==============================================================================
* dac_pattern.spice   RECHARGE patterns of the DAC benches
* ==============================================================================

* First-order sequences for cycles 0 to 99 after reset at each range's
* density at its upper temperature: 37 of 100 in range L (85 C), 57 of 100
* in range H (125 C). Each level changes 175 ns after a CLK rise, where
* CLK_S samples, and is written out in full, because a repeated PWL stuck
* high.
vpat_l pat_l 0 pwl(
+ 0 0 8175n 0 8180n {vdd} 10175n {vdd} 10180n 0 14175n 0 14180n {vdd} 16175n {vdd} 16180n 0
+ 18175n 0 18180n {vdd} 20175n {vdd} 20180n 0 24175n 0 24180n {vdd} 26175n {vdd} 26180n 0
+ 30175n 0 30180n {vdd} 32175n {vdd} 32180n 0 34175n 0 34180n {vdd} 36175n {vdd} 36180n 0
+ 40175n 0 40180n {vdd} 42175n {vdd} 42180n 0 46175n 0 46180n {vdd} 48175n {vdd} 48180n 0
+ 50175n 0 50180n {vdd} 52175n {vdd} 52180n 0 56175n 0 56180n {vdd} 58175n {vdd} 58180n 0
+ 62175n 0 62180n {vdd} 64175n {vdd} 64180n 0 68175n 0 68180n {vdd} 70175n {vdd} 70180n 0
+ 72175n 0 72180n {vdd} 74175n {vdd} 74180n 0 78175n 0 78180n {vdd} 80175n {vdd} 80180n 0
+ 84175n 0 84180n {vdd} 86175n {vdd} 86180n 0 88175n 0 88180n {vdd} 90175n {vdd} 90180n 0
+ 94175n 0 94180n {vdd} 96175n {vdd} 96180n 0 100175n 0 100180n {vdd} 102175n {vdd} 102180n 0
+ 104175n 0 104180n {vdd} 106175n {vdd} 106180n 0 110175n 0 110180n {vdd}
+ 112175n {vdd} 112180n 0 116175n 0 116180n {vdd} 118175n {vdd} 118180n 0
+ 122175n 0 122180n {vdd} 124175n {vdd} 124180n 0 126175n 0 126180n {vdd}
+ 128175n {vdd} 128180n 0 132175n 0 132180n {vdd} 134175n {vdd} 134180n 0
+ 138175n 0 138180n {vdd} 140175n {vdd} 140180n 0 142175n 0 142180n {vdd}
+ 144175n {vdd} 144180n 0 148175n 0 148180n {vdd} 150175n {vdd} 150180n 0
+ 154175n 0 154180n {vdd} 156175n {vdd} 156180n 0 160175n 0 160180n {vdd}
+ 162175n {vdd} 162180n 0 164175n 0 164180n {vdd} 166175n {vdd} 166180n 0
+ 170175n 0 170180n {vdd} 172175n {vdd} 172180n 0 176175n 0 176180n {vdd}
+ 178175n {vdd} 178180n 0 180175n 0 180180n {vdd} 182175n {vdd} 182180n 0
+ 186175n 0 186180n {vdd} 188175n {vdd} 188180n 0 192175n 0 192180n {vdd}
+ 194175n {vdd} 194180n 0 196175n 0 196180n {vdd} 198175n {vdd} 198180n 0
+ 202175n 0 202180n {vdd} 204175n {vdd} 204180n 0)
vpat_h pat_h 0 pwl(
+ 0 0 6175n 0 6180n {vdd} 8175n {vdd} 8180n 0 10175n 0 10180n {vdd} 12175n {vdd} 12180n 0
+ 14175n 0 14180n {vdd} 16175n {vdd} 16180n 0 18175n 0 18180n {vdd} 22175n {vdd} 22180n 0
+ 24175n 0 24180n {vdd} 26175n {vdd} 26180n 0 28175n 0 28180n {vdd} 30175n {vdd} 30180n 0
+ 32175n 0 32180n {vdd} 36175n {vdd} 36180n 0 38175n 0 38180n {vdd} 40175n {vdd} 40180n 0
+ 42175n 0 42180n {vdd} 44175n {vdd} 44180n 0 46175n 0 46180n {vdd} 50175n {vdd} 50180n 0
+ 52175n 0 52180n {vdd} 54175n {vdd} 54180n 0 56175n 0 56180n {vdd} 58175n {vdd} 58180n 0
+ 60175n 0 60180n {vdd} 64175n {vdd} 64180n 0 66175n 0 66180n {vdd} 68175n {vdd} 68180n 0
+ 70175n 0 70180n {vdd} 72175n {vdd} 72180n 0 74175n 0 74180n {vdd} 78175n {vdd} 78180n 0
+ 80175n 0 80180n {vdd} 82175n {vdd} 82180n 0 84175n 0 84180n {vdd} 86175n {vdd} 86180n 0
+ 88175n 0 88180n {vdd} 92175n {vdd} 92180n 0 94175n 0 94180n {vdd} 96175n {vdd} 96180n 0
+ 98175n 0 98180n {vdd} 100175n {vdd} 100180n 0 102175n 0 102180n {vdd} 106175n {vdd} 106180n 0
+ 108175n 0 108180n {vdd} 110175n {vdd} 110180n 0 112175n 0 112180n {vdd}
+ 114175n {vdd} 114180n 0 116175n 0 116180n {vdd} 118175n {vdd} 118180n 0
+ 120175n 0 120180n {vdd} 124175n {vdd} 124180n 0 126175n 0 126180n {vdd}
+ 128175n {vdd} 128180n 0 130175n 0 130180n {vdd} 132175n {vdd} 132180n 0
+ 134175n 0 134180n {vdd} 138175n {vdd} 138180n 0 140175n 0 140180n {vdd}
+ 142175n {vdd} 142180n 0 144175n 0 144180n {vdd} 146175n {vdd} 146180n 0
+ 148175n 0 148180n {vdd} 152175n {vdd} 152180n 0 154175n 0 154180n {vdd}
+ 156175n {vdd} 156180n 0 158175n 0 158180n {vdd} 160175n {vdd} 160180n 0
+ 162175n 0 162180n {vdd} 166175n {vdd} 166180n 0 168175n 0 168180n {vdd}
+ 170175n {vdd} 170180n 0 172175n 0 172180n {vdd} 174175n {vdd} 174180n 0
+ 176175n 0 176180n {vdd} 180175n {vdd} 180180n 0 182175n 0 182180n {vdd}
+ 184175n {vdd} 184180n 0 186175n 0 186180n {vdd} 188175n {vdd} 188180n 0
+ 190175n 0 190180n {vdd} 194175n {vdd} 194180n 0 196175n 0 196180n {vdd}
+ 198175n {vdd} 198180n 0 200175n 0 200180n {vdd} 202175n {vdd} 202180n 0
+ 204175n 0 204180n {vdd} 206175n {vdd} 206180n 0)

* the other range's pattern sits behind 1 GOhm
rpat_l  pat_l recharge {1k + range*1g}
rpat_h  pat_h recharge {1g - range*(1g - 1k)}
vrng    rng_src 0 {range*vdd}
rrng    rng_src range_q 1k
