* Tau bench: held master latch at its balance point and growing from it
${header}
.include ${netlist}

* INSTANCES
${instances}

* START
${start}

* MASTER LATCH
${measures}

.option ${options}
${analysis}
.end
