* Retention bench: write at full supply, ramp down, hold
${header}
.include ${netlist}

* SLOTS
${slots}

* STATE AT THE END OF EACH HOLD
${measures}

.option ${options}
.tran ${step} ${stop} 0 ${largest}
.end
