violation type: Metal Spacing
	srcs: net:tree_n2
	bbox = (32.2600, 32.1950) - (32.3000, 32.4400) on Layer Metal2
violation type: Metal Spacing
	srcs: net:tree_n0
	bbox = (33.9750, 18.1600) - (34.1800, 18.3350) on Layer Metal2
