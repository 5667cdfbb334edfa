* typical sample 3
.option seed=3
