violation type: Short
	srcs: net:tie_out4 net:tree_out4
	bbox = (9.9800, 12.0800) - (10.1800, 12.2800) on Layer Metal2
