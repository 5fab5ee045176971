# model (not built yet)

The Python model of nova-merge (numpy, scipy) is the third step of the order of work: gain, LO feedthrough,
noise figure and phase noise, from block simulations that its bench makes at the same corner. Nothing of it
exists yet; its rows (model_agree, nf_dsb, pn_1m) stand on the pending list.

Rules it is built to:
- The model bench is one command bench (`model`), listing its blocks in `cell`, simulating them through the
  sign-off's header and netlist, and running one transistor conversion at the band centre.
- gain_err_db = | G_model - G_transistors | in dB, the absolute value: a model that reads low and one that
  reads high by the same amount give the same figure. Its test feeds unequal gains in both orders (25 and
  19 dB, then 19 and 25 dB) and expects 6 dB from each; a signed difference would pass a model 6 dB low.
- nf_dsb_db and pn_1m_dbc are estimates (from .noise at the operating point, and Leeson), printed as such.
