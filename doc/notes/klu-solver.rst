The KLU solver could not serve the channel's benches
====================================================

KLU solved the extracted channel about 18% faster than ngspice's default sparse solver,
with the same trip points and ripple margin to the printed digits, so we set it in the
channel configuration's options. The whole run then lost seven rows. ngspice refuses
``.noise`` under KLU, so the noise bench gave no DC gain or noise figure, and the model's
frontend decks stopped on "singular matrix" warnings at the ``sense`` node and inside the
bias mirror, which the model treats as errors. The options went back to the default solver.
