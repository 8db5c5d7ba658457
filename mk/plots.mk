# the datasheet's plots from one signoff run's folder, for example PLOT_RUN=build/signoff/pll
PLOT_RUN ?= build/signoff/pll

.PHONY: plots

plots:
	$(PYTHON) tools/plot_tuning.py $(foreach c,tt slow fast,$(PLOT_RUN)/spec/dco/$(c)/tuning.csv) doc/img/tuning_corners.png
	$(PYTHON) tools/plot_reset.py $(PLOT_RUN)/spec/model/tt/model/lock doc/img/lock_reset_tt.png
	$(PYTHON) tools/plot_lock.py $(PLOT_RUN)/spec/loop/tt/loop/lock.csv doc/img/lock_tt.png
	$(PYTHON) -m bench.dco_noise --plot $(PLOT_RUN)/spec/dco_noise/tt/phase_noise.csv doc/img/phase_noise_tt.png
