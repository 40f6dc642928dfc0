Input offset spread above 2 mV
==============================

The first sizing (an 8 um by 1 um lvt input pair and a 2 um by 2 um mirror
load) gave an offset sigma of 2.9 mV over 30 mismatch samples at typical,
against at most 2 mV.

Both the pair and the load contributed about equally, because the load ran at
almost the same gm per current as the pair.

The pair was made 16 um by 2 um and the load 4 um by 6 um. The long load has a
lower gm, so its share of the offset drops as well. The second stage was resized
to keep its W/L at 12 times that of the load. `signoff sim signoff/addleak.toml
psrr --corner typical --samples 30` now gives a sigma of 1.40 mV.
