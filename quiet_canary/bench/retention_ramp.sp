* Retention bench: ramp back from the end-of-hold state, read Q
${header}
.include ${netlist}

* SLOTS
${slots}

* END-OF-HOLD STATE
${state}

* Q AT FULL SUPPLY
${measures}

.option ${options}
.tran ${step} ${stop} 0 ${largest}
.end
