* typical sample 2
.option seed=2
