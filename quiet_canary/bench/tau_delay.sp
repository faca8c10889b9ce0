* Tau bench: data edge near the clock edge of one flip-flop stage
${header}
.include ${netlist}

* INSTANCE
${instance}

* VERDICT, DELAY AND MASTER LATCH
${measures}

.option ${options}
.tran ${step} ${stop} 0 ${largest}
.end
