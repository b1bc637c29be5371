# Lane control logic

lane_ctrl (`rtl/lane_ctrl.sv`) is the synchronous logic of one channel. It holds the receiver's trim
register, sends the 128-bit test frame two bits a cycle and checks the frame that comes back from the
receiver. Every register runs on the rising edge of the 400 MHz `clk` and is cleared by the asynchronous
active-low `rst_n`, so every output is low after reset.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | 400 MHz clock, rising edge |
| rst_n | in | 1 | asynchronous reset, active low |
| trim_shift | in | 1 | shifts trim_sdi into the trim word at the rising edge |
| trim_sdi | in | 1 | serial trim data, the top bit of the word first |
| trim_update | in | 1 | copies a complete word to the pins |
| trim_sdo | out | 1 | serial output to trim_sdi of the next lane, the bit shifted in eleven shifts earlier |
| trim_load_error | out | 1 | the last update came after an incomplete load and was ignored |
| tm | out | 1 | trim mode pin of the receiver |
| s1, b1[3:0] | out | 1, 4 | trim code of sense amplifier 1 |
| s2, b2[3:0] | out | 1, 4 | trim code of sense amplifier 2 |
| tx_start | in | 1 | starts a frame, also in the middle of one |
| tx_bits[1:0] | out | 2 | two bits of the frame a cycle, bit 0 sent while clk is high and bit 1 while clk is low |
| tx_active | out | 1 | tx_bits carries the frame |
| tx_done | out | 1 | one-cycle pulse after the last pair of a frame |
| rx_start | in | 1 | marks the cycle in which rx_bits carries the first pair of a frame |
| rx_bits[1:0] | in | 2 | received pair, bit 0 the earlier bit, sampled at the rising edge |
| rx_active | out | 1 | a frame is being compared |
| frame_done | out | 1 | one-cycle pulse when error_count takes the result of a frame |
| error_count[ERROR_BITS-1:0] | out | 8 | errors in the last complete frame, saturating |

| Parameter | Default | Description |
|---|---|---|
| LATENCY | 1 | cycles from a pair on tx_bits to the same pair on rx_bits (3 for the receiver connected as in "Connecting the receiver") |
| ERROR_BITS | 8 | width of error_count |

## Trim register

The trim word has eleven bits and is shifted in with its top bit first. After eleven shifts the first bit
shifted in sits at bit 10 and drives tm.

| Word bit | Pin |
|---|---|
| 10 | tm |
| 9 | s1 |
| 8 to 5 | b1[3] to b1[0] |
| 4 | s2 |
| 3 to 0 | b2[3] to b2[0] |

The shift register and the pins are separate. The pins change only at an accepted update, all in the same
cycle, so the receiver keeps its code and tm while you shift the next code in. This matters during a trim
search. If tm dropped for the shift, the data hold capacitors would return to the line and pull the trim
tap down when tm came back, and the tap would take about 44 cycles to settle again.

To load a code:

1. Hold trim_shift high for eleven cycles and present the word on trim_sdi, bit 10 first.
2. Assert trim_update for one cycle. The pins take the word at that rising edge and trim_load_error is
   cleared.

An update is accepted only if at least eleven bits were shifted since the last update request or reset.
Every update request restarts this count, accepted or not. An update after fewer shifts leaves the pins
as they were and sets trim_load_error, which stays set until the next accepted update, so the whole word
must then be shifted again. If trim_shift and trim_update are high in the same cycle, the update takes the
word as it stood before that edge, and the bit shifted at that edge counts toward the next load.

For a chain of lanes, connect trim_sdo of each lane to trim_sdi of the next and share trim_shift and
trim_update. Shift 11 bits for every lane, the word of the last lane first, then assert trim_update once.

## Frame

The frame is 128 bits: 64 bits of PRBS7 from x^7 + x^6 + 1, seeded with all ones and taken from stage 7
of a Fibonacci register, then 32 ones and 32 zeros. It is the frame of `linkchan/pattern.py`. A rising
edge with tx_start high starts it. In the next cycle tx_active rises and tx_bits carries bits 0 and 1 of
the frame, and in cycle k after the start it carries bits 2k and 2k+1. After 64 cycles tx_active falls,
tx_bits returns to zeros and tx_done pulses for one cycle. A tx_start in the last cycle of a frame starts
the next one with no gap, and a tx_start in the middle of a frame restarts it.

## Checker

The checker compares the received pairs with its own copy of the frame, exactly 128 bits, and counts the
bits that differ. It starts LATENCY + 1 cycles after a rising edge with tx_start high, which is the cycle
in which the first pair arrives if the channel delays tx_bits by LATENCY cycles. You can also start it with
rx_start, asserted in the cycle in which rx_bits carries the first pair. Either start during a frame
begins a new comparison and drops the old one, which then reports nothing.

The pair is registered at the rising edge, so error_count takes the result one cycle after the last pair
was sampled, and frame_done pulses in that cycle. error_count holds the result until the next frame is
complete, so back-to-back frames each report their own count. With 8 bits the count cannot reach its
ceiling of 255, because a frame has 128 bits. A narrower ERROR_BITS saturates at all ones.

### Connecting the receiver

Take the pair from dout through the datapath's two flip-flops (README, "Registered output"). Connect the
flip-flop on clk to rx_bits[1], and the flip-flop on the inverse of clk to rx_bits[0] through one more
flip-flop on clk, so that one rising edge sees both bits of one pair. With a DDR stage that sends
tx_bits[0] while clk is high and tx_bits[1] while clk is low in the cycle in which they appear, the pair
reaches rx_bits three cycles later, so set LATENCY to 3. Do not pair q1 and q2 on one edge, because q1 can
settle after the next rising edge (1.7 to 2.0 ns after its sampling edge at the slow corners).

## Verification

`benches/logic.py` compiles the testbenches with `iverilog -g2012` and runs them in `vvp`. It prints its
progress and one figure, `failures`, the sum over every run. It fails with no figure when Icarus is missing,
a compilation fails, a simulation stops or a summary line is missing or unreadable. In signoff it is the
command bench `logic` of `signoff/link.toml`.

| Run | LATENCY | ERROR_BITS | Seed | What it checks |
|---|---|---|---|---|
| lane_ctrl_tb | 1 | 8 | 1 | every output of two chained lanes against the reference model every cycle |
| lane_ctrl_tb | 0 | 4 | 2 | the same, with a count that saturates |
| lane_ctrl_tb | 4 | 8 | 3 | the same, with a longer loopback |
| lane_ctrl_reset_tb | 1 | 8 | 7 | no output is x or z after reset, with random inputs |

The reference model (`tests/logic/lane_ctrl_model.sv`) is a behavioural module that keeps the shifted bits
in a queue, builds the frame bit by bit and schedules each check start as a cycle number. The testbench
drives directed sequences (complete and incomplete loads, shifting while tm is high, shift and update in
one cycle, a two-lane chain, the frame against `linkchan/pattern.py`, back-to-back frames, a frame with
flipped bits whose count must be exact, an inverted frame, a start by rx_start, a restart and a reset in the
middle of a frame), then 20000 cycles of random inputs with random resets. The loopback delays tx_bits by
LATENCY cycles and can flip chosen bits. Every mismatch with the model and every failed directed check
counts as one failure.

The planted fault `tests/faults/update_bypassed.patch` drives the pins straight from the shift register.
With it applied the bench counts 117780 failures.
