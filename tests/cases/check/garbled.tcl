status settled reasons {} cell rect8 {corner ss_cold amp
