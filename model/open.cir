* pohtap behavioural model with ideal sources in the logic's place: the analog part alone
* (model/analog.cir). pohtap/model.py writes params.inc (the fits, .param lines), settings.inc (the
* logic's settings as sources, the pairing kh kr, the stimulus's error estim and the start point
* of vctrl) and run.inc (the transient), all in the run's folder.
.include params.inc
.include analog.cir
.include settings.inc
.option reltol=1e-6 abstol=1e-14 vntol=1e-9
.include run.inc
.end
