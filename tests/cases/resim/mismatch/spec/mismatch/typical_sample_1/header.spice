* typical sample 1
.option seed=1
