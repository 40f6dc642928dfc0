Phase margin lost to the mirror pole
====================================

After the mirror load grew to 4 um by 6 um for offset, the phase margin fell
from 82 to 61 degrees at the fast corner, with a 10 um nulling resistor and a
50 fF load.

The larger gates of the load put the mirror pole at an estimated 12 MHz, close to the
unity-gain frequency of about 5 MHz, and the nulling resistor (about 11 kOhm)
only just cancelled the right half plane zero.

The nulling resistor was lengthened to 30 um (about 32 kOhm at 85 C). The zero
then sits in the left half plane near the mirror pole, and the margin is 76 to
82 degrees over the three corners with the real load.
