The gradient figures stopped the planted DAC fault from being judged
====================================================================

The first version of the gradient figures refused a DAC placement whose groups did not
hold exactly 1, 2, 4, 8, 16 and 32 units. The planted fault ``dac_group_unit_short``
builds every group one unit short in the netlist and the array alike, so under that fault
``model_blocks`` stopped with an error before it printed the DNL, and signoff reported that
the fault changed no row from pass to fail. The figures now take the groups as they are
drawn, a group with no unit keeps its current unscaled, and only a placement without
reference units is refused. Each unit's group comes from the generator's device list, so
a unit renamed in the generator cannot drop out of its group unnoticed. The fault now
fails ``model_dnl`` as intended.
