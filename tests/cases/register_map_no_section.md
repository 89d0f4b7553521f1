# Part

## Overview

A small block with three registers.

| Signal | Meaning |
|---|---|
| clk | Clock |

## Registers

Unused bits read 0.

| Address | Register | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | enable | 0 | RW | 0 | Starts the block |
| 0x00 | CTRL | go | 3 | W | 0 | Runs once |
| 0x04 | LEVEL | level | 12:4 | RW | 0x1F | Level in steps |
| 0x08 | FLAGS | done | 31 | W1C | 0 | Finished |
| 0x0C | STATE | code | 7:0 | RO | table | Code of the selected entry |
| 0x20 + 4k | GAIN[k] | gain | 3:0 | RW | table | Gain of entry k |

### Notes

Text below the table.

## Timing

| Parameter | Value |
|---|---|
| Clock | 50 MHz |
