* skew bench parameters

.param hold=20n settle=50n short=10n long=100n fast=0.1n
.end
