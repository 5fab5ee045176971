Design review: cases held for the plan
=====================================

Cases from a second review of the plan that held when checked against the project. Each names the
definition or part it touches, what goes wrong, and what the project does about it.

1. A creeping swing taken as final (Definitions, Start-up; rows startup_slow and startup)
-----------------------------------------------------------------------------------------

If the start-up circuit brings the bias most of the way quickly and the self-biased loop then creeps, a
tank swing of 1 - 0.4 exp(-t / 5 us) of its true final value drifts only 1.8 % over the last 10 % of a 3 us
run. The run's own tail then reads 0.774 as final, 90 % of that is reached at 1.4 us and the row passes,
while the true 90 % point is at 6.9 us. A bench that starts from the enabled operating point never sees the
creep.

Shown by: the pytest cases ``test_creeping_swing_3us`` and ``test_creeping_swing_10us`` (tests/test_settle.py),
which reproduce the numbers above on the measurement code, and ``test_creep_gives_no_figure``
(tests/test_startup_post.py), which feeds the start-up bench's post script that swing in the enable run and
the true final swing in the enabled run: it gives no figure.

Fixed: the start-up bench runs a second transient from the enabled operating point at the same corner, band
code and vtune, takes the final swing from it, and times t90 in the enable run against that swing; a run
that never reaches 90 % of it gives no figure (benches/startup.spice, benches/post/startup.py). The enable
run must still meet the definition's own tail test (2 % drift, 0.4 V floor).

2. A signed model error passes however far the model reads low (Benches and figures, model; row model_agree)
------------------------------------------------------------------------------------------------------------

The locked row bounds model.gain_err_db by a maximum of 1.5 dB only. Read as model minus transistors, a
model that lost a factor of 2 in the differential output (19 dB against 25 dB) prints -6 dB and passes at
every corner; with the opposite sign a model 6 dB high passes instead.

Not built yet: the model and its bench do not exist. The rule is in the model's own description (the model's README):
gain_err_db is the absolute value of model gain minus transistor gain in dB, tested with unequal gains in
both orders. The row model_agree stands on the pending list with this case.
