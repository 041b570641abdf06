# Control registers

rcc_ctrl holds the registers of raisecapclock. You reach them through a simple port clocked by REF: set reg_addr and reg_wdata, and hold reg_we high for one REF cycle. The write takes effect on the rising edge of REF. reg_rdata follows reg_addr without a clock, so you can read any address at any time. After reset nothing starts until you write 1 to enable. N is 16 and the output divide is /1 after reset, so a cold start at 800 MHz is a reset followed by one write of 0x01 to CONTROL.

## Address map

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x0 | CONTROL | read, write | 0x00 | mode bits (below) |
| 0x1 | MULTIPLY | read, write | 16 | N, even, 8 to 16 |
| 0x2 | OUTPUT | read, write | 0 | output divide: 0 is /1, 1 is /2, 2 is /4 |
| 0x3 | BAND_SET | read, write | 32 | band used instead of the search while band_override is set |
| 0x4 | TRIM_SET | read, write | 8 | TRIM used instead of the ratio trim while trim_override is set |
| 0x5 | TABLE_INDEX | read, write | 0 | pump table entry, 0 to 19; bit 7 reads 1 while the index is valid |
| 0x6 | TABLE_DATA | read, write | 0x88 | entry at TABLE_INDEX: IPC in bits 7:4, IIC in bits 3:0 |
| 0x7 | RATE_LIMIT | read, write | 32 | largest number of DC-control events allowed in a window |
| 0x8 | STATUS | read, write 1 to clear | 0x00 | status bits (below) |
| 0x9 | BAND | read | 32 | band in use |
| 0xA | TRIM | read | 8 | TRIM code in use |
| 0xB | EVENTS | read | 0 | automatic DC-control events in the last window, up to 255 |
| 0xC | STATE | read | 0 | sequencer state (below) |
| 0xD | SEARCH_ERROR | read | 0 | signed count error of the chosen band over 128 REF cycles |
| 0xE | ACQUISITION | read, write 1 to clear | 0x00 | bit 0 is acquire_timeout (below), bits 7 to 1 read 0 |

Address 0xF reads 0.

### CONTROL

| Bit | Name | Meaning |
|---|---|---|
| 0 | enable | start the PLL; 0 stops it and powers it down |
| 1 | bypass | CLKOUT carries REF |
| 2 | power_down | stop the PLL while enable stays set |
| 3 | relock | write 1 to search and lock again at the present N; reads 0. The request is held until the sequencer rests (states 7, 10 and 11), and power-down drops it |
| 4 | band_override | skip the band search and use BAND_SET |
| 5 | trim_override | skip the ratio trim and use TRIM_SET |

### STATUS

Bits 1 to 5 are sticky. A bit set by a new event in the same cycle as your clear stays set.

| Bit | Name | Set when |
|---|---|---|
| 0 | locked | the loop is locked (live, the same as the locked port) |
| 1 | lost_lock | lock was lost while the loop stayed closed |
| 2 | band_fail | the best band missed the target by more than 5 counts in 128 |
| 3 | trim_timeout | the ratio trim ran for 1 ms without finishing |
| 4 | rate_alarm | a locked window held more events than RATE_LIMIT |
| 5 | write_error | a write was refused |
| 6 | trim_running | the ratio trim is running (live) |
| 7 | busy | the sequencer is between its resting states (live) |

acquire_timeout is bit 0 of ACQUISITION, because STATUS has no free bit. It is sticky and set when the loop has been closed for 700 REF cycles (14 µs) without lock being claimed. The sequencer then opens the loop and waits in state 11 with CLKOUT on REF (or gated, without bypass) until you write relock or a new N. Write 0x01 to ACQUISITION to clear it.

### STATE

| Code | State | Code | State |
|---|---|---|---|
| 0 | waiting for REF_SELD | 6 | ungating CLKOUT |
| 1 | powered down | 7 | running |
| 2 | bias start and preset | 8 | opening the loop |
| 3 | band search | 9 | changing the output divide |
| 4 | closing the loop | 10 | band search failed |
| 5 | acquiring lock | 11 | acquisition timed out |

The resting states are 1, 7, 10 and 11. Every other state counts as a relock for the refusal rules below, except state 0 when it leads to power-down.

## Refused writes

A refused write changes no register and sets write_error. The table lists every refusal.

| Address | Refused when |
|---|---|
| MULTIPLY | N is odd, under 8 or over 16 (18 included), the sequencer is busy, or a write of N, of OUTPUT or of relock is not yet taken |
| OUTPUT | the value is 3 or more, the sequencer is busy, or a write of N, of OUTPUT or of relock is not yet taken |
| BAND_SET | the value is over 63 |
| TRIM_SET | the value is over 15 |
| TABLE_INDEX | the value is 20 or more; the index also becomes invalid |
| TABLE_DATA | the index is invalid |
| 0x9 to 0xD, 0xF | always |

After a refused TABLE_INDEX write, a TABLE_DATA write lands nowhere and is refused too, until you write a valid index.

The sequencer takes a write of N, of OUTPUT or of relock on the REF edge after it lands, and busy rises on the edge after that. A second such write on the very next edge is therefore refused even though busy still reads 0. Every write that is not refused is applied, so check write_error after writes on consecutive edges and repeat a refused one once busy has fallen.

## Pump current table

IPC and IIC come from a table of 20 entries, one for each N and band group. The entry index is 4 × (N/2 − 4) + BAND[5:4], so entries 0 to 3 serve N = 8 and entries 16 to 19 serve N = 16. To change an entry, write its index to TABLE_INDEX and then the codes to TABLE_DATA. The codes reach the pumps on the next REF edge.

## Operation

After enable, the sequencer releases PD, waits 100 REF cycles for the bias and the filter presets, and searches the band with the loop open and Vi preset. The search counts DIVCLK over 32 REF cycles for each bit, then over 128 cycles on the chosen band and both neighbours, and keeps the nearest. It goes on to the next band while the nearest is at the edge of those counted, at most four more. LOOP_EN and DIV_RUN then rise on the same REF edge, and DC_EN follows one cycle later. Lock is claimed after 64 REF cycles in a row with LD_NEAR, and if it is not claimed within 700 REF cycles the acquisition times out (see ACQUISITION).

The search and the lock detector share one DIVCLK counter. The counter is cleared and restarted whenever it passes from one to the other, or to neither, and each of them takes only the count of a window it started itself. It is lost after four cycles in a row with LD_FAR, or when a 32-cycle count of DIVCLK misses 32 by more than one. The loop stays closed after a loss and lock is claimed again by the same rule.

CLKOUT shows REF through the glitch-free select (SEL_REF) from enable until lock. Once lock is claimed, OUT_EN rises and then SEL_REF falls, so CLKOUT moves to the ring. OUT_EN changes only on a falling edge of REF while the select shows REF, so it never cuts a REF pulse short.

The ratio trim starts at each lock claimed by the sequencer and runs in the background. It measures pairs of coarse events in both orders and moves TRIM by the rounded mean of four pair couples, until that mean rounds to zero or six steps have been made. If it has not finished after 1 ms it sets trim_timeout and puts TRIM back to 8. Automatic recentring is held off only during a pair.

Setting trim_override while the trim runs stops it at once, and TRIM_SET drives TRIM. The trim's own code goes back to what it was when that trim started, so a half-walked code is never applied, and clearing the override later does not restart the trim. A relock does. A trim stopped by a relock or by power-down also keeps the code it started from.

Each fine walk of the trim drives DC_FINE, DC_FUP and DC_FDN with fixed timing, so that DC_FINE never changes on a REF edge that starts or ends a forced event.

| Step of a fine walk | REF edge |
|---|---|
| DC_FINE rises | f |
| first fine step (DC_FUP or DC_FDN high for one cycle) | f + 1 |
| next fine steps | every fourth edge: f + 5, f + 9, ... |
| DC_FINE falls after a walk that reached the trip point or its limit of 48 steps | 4 edges after the last step starts |
| a coarse forced event after a walk | 1 edge after DC_FINE falls |

A walk that is stopped (loss of lock, relock, override or time-out) drops DC_FINE on the stopping edge, or one edge later when a fine step ends on that edge.

CMP_HI, CMP_LO, LD_NEAR and LD_FAR pass two REF flops before any logic uses them. A fine step is read back on the fourth edge after it starts, which sets the spacing of the steps.

The event monitor counts automatic DC-control events over windows of 1024 REF cycles. EVENTS holds the count of the last window, and a window that was locked throughout and held more than RATE_LIMIT events sets rate_alarm.

## Mode changes

Every change that moves the ring first raises SEL_REF and waits for REF_SELD, while the ring still runs. CLKOUT therefore carries REF, and never a trial band, until the new lock.

| Change | What the sequencer does |
|---|---|
| new N, or relock, while running | select REF, open the loop, apply NHALF, search, lock, return to the ring |
| new output divide while running | select REF, apply OUTSEL, wait 8 cycles, return to the ring |
| power_down, or enable cleared | select REF, then assert PD and open the loop; CLKOUT keeps REF if bypass is set and is gated otherwise |
| bypass set while running | SEL_REF rises and the loop stays locked |
| new N or relock after a failed search or an acquisition time-out | search again at the new N |

While powered down, writes of N and of the output divide are stored and applied at once, because the select already shows REF.
