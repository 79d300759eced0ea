* rect16: two rect8 tiles in series on one rf bus
.subckt rect16 rf vin vout vss
X1 rf vin mid vss rect8
X2 rf mid vout vss rect8
.ends
