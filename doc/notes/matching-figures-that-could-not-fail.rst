The DAC's matching figures could not fail for a centred array
=============================================================

The model's DNL row runs on nominal devices, so it held only the systematic DNL of about
0.08 step, while unit mismatch alone gives a DNL sigma near 0.13 step at mid-scale. The
gradient row used a linear threshold gradient, which cancels exactly for any group whose
units share the array's centroid, so the drawn DAC printed 3e-5 step from its lone units
and no redraw that kept the centroids could move it.

The model records now hold the DNL over 2,000 unit-mismatch draws at each corner, with
the three-sigma value of every step (``make model-dnl-mismatch``). The gradient row also
judges a bowl about the array's centre, whose slope reaches the linear gradient's
60 mV/mm at the farthest placed site. A bowl weighs each group by the spread of its units
around the centre, not by their centroid. On the drawn DAC the two smallest groups sit at
the centre and the reference units about 49 um out on average, so they see about 0.7 mV
less threshold than the reference, and the bowl moves a step by 0.03 step.
